# Power hold VDD-good trip across the process crossings

## What failed
The corner crossings showed the old trip moving with the process in two directions. At fs, 1.4 V, 70 C the VDD
sense reported a low supply at the lowest legal VDD, so the hold latch fought itself and the block drew 7.42 uA
from VPP (0.74 nA at tt), with hold released only 120 mV under 1.4 V. At sf, 1.95 V, 0 C a VDD dip set hold only at
0.63 V. Reruns of the old block at two sign-off corners found the same fault there. At fs, 1.95 V, 0 C hold released
at 1.336 V on the supply ramp (`--out build/h2_base_fs`), and at sf, 1.4 V, 70 C a dip set it at 0.709 V
(`--out build/h2_base_sf`), both outside the 0.8 to 1.3 V window.

## Cause
The trip compared a string of five pMOS on VPP with a VDD-gated pair of nMOS. Where the two currents meet, the trip
moves by about 1.4 times the difference of the nMOS and pMOS thresholds, and sf and fs move that difference in
opposite directions by some 0.4 V. The release side had the same flaw, because it was a ratio between a VDD-gated
nMOS and a pMOS of the latch.

## Fix
The trip is now set by thick nMOS alone. A ladder of matched nMOS diodes, each in its own p-well over deep n-well,
divides VPP, so its levels carry no threshold. The sense device xsense has its source at VDD and its gate one
replica drop above the ladder's level node, and its twin xreplica sits in the ladder. xsense starts to conduct when
VDD falls to about the level node, whatever the nMOS corner, and it draws nothing from VPP while VDD is well above
that. Its load is a mirror of twelve ladder currents, which flows only while xsense conducts. A DC sweep of a
scratch deck (not kept) put the trip between 1.013 and 1.069 V at VPP 4.75 V over the nine corner and temperature
pairs. The trip follows VPP by about 0.2 V per volt.

The ladder carries tens of pA at 0 C. MIM capacitors across its elements, sized against each element's drop, set the
levels while VPP ramps and keep xsense's gate charge from moving them when VDD moves. Without them the release at fs,
0 C came about 0.2 V later. The latch is driven from the sense on both sides, its set side is weaker so that it
powers up holding, and its release path also needs VDD, so nothing can release the hold while VDD is absent. The VDD
side, the mode decode, SL and the program gate are unchanged.

## Where the drivers lose their state
The hold must be set before VDD is too low for the drivers. We found that level with a scratch deck (not kept) that
holds the row and column drivers in erase or in program, row 3 with DIN 0x00FF, with hold low, VPP at 5.25 V and
erase, program and the address following VDD, while VDD falls from its corner value to 0 over 1 ms. None of the CG
and TG lines it watches (rows 3 and 5, columns 0 and 15) changed state at any corner down to VDD = 0. The first
output to leave its own row's window is VINH (over 55 % of VPP), because its enable is a thick nMOS gated at VDD
level. It leaves at 0.908 V at fs, 0 C, which is the highest of the nine pairs (0.888 V at VPP 5.0 V, 0.865 V at
4.75 V). In erase the inhibit drop leaves its window first at fs, 70 C, at 0.757 V. The row
hold_dip_before_driver_loss holds the dip trip at 0.91 V or above.

## Runs
power_hold_tb at the five sign-off corners and the four crossings, each at VPP 4.75, 5.0 and 5.25 V, meets every row
of the power hold section (`signoff sim build/h2_cfg/five.toml power_hold_tb --corner C --at vpp=V --out
build/h2_sweep_final/C_V`, with the crossing configuration for the crossings; the five-corner file is a scratch
copy of the crossing configuration, not committed). Over these 27 runs hold releases between 1.029 V (sf, 4.75 V)
and 1.229 V (fs, 5.25 V), sets in a dip between 0.922 V (fs, 4.75 V) and 1.163 V (fs_hot_low, 5.25 V), and the
block draws at most 4.31 nA from VPP in standby (sf, 5.25 V). The hold_vdd_low and hold_in_dip rows assume VPP 5.0 V,
so away from it the new rows hold_vdd_low_drop and hold_dip_drop stand for them, and they are met.

The crossing configuration met 72 of 72 rows (`signoff run signoff/crossings/crossings.toml --only spec -j 2 --out
build/h2_crossings`). power_up met both rows at tt (FG shift 0.363 mV, no oxide over 3 V; `signoff sim
signoff/diet_sense.toml power_up --corner tt --out build/h2_pu_tt`) and at fs, the corner with the latest release
(0.231 mV and 0 us; `--out build/h2_pu_fs`).

## Still open
- At sf, 0 C, VPP 4.75 V hold trails VPP by 0.30 V near 1 V of VPP (row limit 0.5 V), where the buffer's pMOS
  is not yet on. It was 5 mV with the old block, which the bench measured at VPP 5.0 V only.
- The trip has no static hysteresis. A VDD held within millivolts of the trip leaves the hold node between its
  levels.
- Devices are nominal. The ladder's ratio and the replica's match to xsense were not run with mismatch.
- The deep n-well under the ladder is a layout assumption, because the block is not drawn.
- While VPP is up and VDD is below the trip, xsense passes xload's current into the VDD pin, twelve ladder currents
  or about 40 nA at sf, 70 C, VPP 5.25 V by estimate (not measured). A VDD pin that floats in that state is lifted
  towards the trip.
