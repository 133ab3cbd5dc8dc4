# Readout gate over 5.5 V on program-inhibited bits

## What failed
The cell bench (cell_window at tt, 50 ms pulses) showed the floating gate of an erased bit in the row being programmed,
inhibited at VINH, reaching 5.56 V at VPP = 5.0 V and 6.03 V at 5.25 V. Mr is a g5v0d10v5 device and its gate must stay
under 5.5 V. The plan limited only the erase-inhibited rows, which reach 3.5 V once their CG sits one diode drop below VPP.

## Cause
In program the selected CG is at VPP and Cc is accumulated under an erased bit, so FG follows CG with a coupling near 0.9
and sits a full erased level (about +1.0 V) above it. Mr's source and drain were at VSS, so the whole FG voltage was across
its gate oxide.

## Fix
Every Mr source is tied to a source line SL instead of VSS. SL is held at VDD while erase or program is asserted and at VSS
otherwise, by a switch in the power hold block. An inverted Mr channel then sits at SL, so the gate oxide sees FG minus VDD
(at most about 4.6 V at VPP = 5.25 V). The bulk stays on the substrate. The macro_rw bench prints the highest FG of the run
and the project row fg_gate_max holds it under 5.5 V.
