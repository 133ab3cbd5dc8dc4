# Readout gate over 5.5 V at the edges of a program pulse

## What failed
At VPP 5.25 V the highest Mr gate-to-source voltage of the macro fell at the end of the program pulse, on the
erased bits of the programmed row: 5.68 V at ss in macro_rw, against 5.20 V at VPP 5.0 V. SL returned to VSS a few
gates after MODE left the program code, while CG was still high behind the ratioed level shifter.

With SL then held up until every CG and TG was back near VSS, a new bench (gate_stress: the whole macro at VPP
5.25 V with every bit at the erased level crept over ten rewrites, 1.5 V) still read 5.52 V at ss, this time at the
start of the pulse, where CG rose ahead of SL. The cell bench also showed the erase-inhibited rows close to the
limit at VPP 5.25 V with their CG one diode below VPP (5.43 to 5.45 V over the corners for a crept bit).

## Cause
Mr's gate sees FG minus SL. In program FG of an erased bit sits about a whole erased level above its CG, so any
moment with CG at VPP and SL at VSS puts more than 5.5 V on the thick oxide. The order of the CG and SL edges was
left to the relative speed of two unrelated drivers.

## Fix
- SL is held at VDD after program until a wired detector (one thick nMOS per CG and per TG on a line pulled up to
  VDD, busy_n) shows every CG and TG back below about 1 V.
- The drivers see program only once SL has passed about 0.7 VDD (a skewed inverter on SL gates the decoded program
  signal in the power hold), so CG cannot rise ahead of SL.
- SL stays at VSS in erase (see the sense ratio note), and the erase-inhibit rail sits two thick diodes below VPP
  instead of one.

gate_stress now gives at most 5.01 V (ss), 4.84 V (sf), 4.74 V (ff), 4.65 V (fs) and 4.56 V (tt) at VPP 5.25 V
(`signoff sim signoff/diet_sense.toml gate_stress --corner CORNER --at vpp=5.25`, schematic column). The project row
gate_stress holds it under 5.5 V at every corner.
