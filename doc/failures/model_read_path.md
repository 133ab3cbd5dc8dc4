# Model compared with read_word instead of the macro

## What failed
The model_access row compared the macro model's access with read_word, and read_word did not read as the macro does.
Both read_word and the model's block bench (benches/model_match_blocks.sp) put an estimated 60 fF on SBL and drove
precharge, ReadSyn and every RWL with ideal PWL edges through 1 kohm. Against macro_rw in the clean-clone CI of
12caee5 (access 17.3, 47.5, 10.1, 16.8 and 84.6 ns at tt, ss, ff, sf and fs) the model was off by 15.8, 20.0, 17.8,
3.9 and 17.8 %, while model_access passed, and read_word itself differed from macro_rw by -6 to +23 % in the same
CI.

read_word also reused its access measure from frame to frame. A '1' that never resolved took the crossing of a later
frame, or kept the value of an earlier one where no later crossing existed, and model_match printed its transistor
bit errors without a row to judge them.

## Cause
- The 60 fF estimate stood for the other columns' selects and the SBL wire. The extraction puts 17 fF of off select
  pairs and wire on SBL for the fifteen unselected columns, and the macro adds a 10 fF wire.
- DOUT had 10 fF but no inv_1, SL had no wire, and each RWL carried one column's cells instead of sixteen.
- RWL rose with ReadSyn, while the macro's row driver takes RWL_EN from a kit buffer and adds a NAND and an
  inverter, so RWL crosses VDD/2 0.5 to 1.7 ns after ReadSyn over the corners.
- The integration was loose for this read. In development copies of the new read_word at tt, against runs at reltol
  1e-4, the trapezoidal rule read 6 % short and Gear at ngspice's usual trtol of 7 read 4 % short.
- `let previous = dout_start > half` is a redirection in ngspice's control language. It wrote a file named half and
  left the DOUT voltage in previous.

## Fix
read_word and the block bench now share the macro's read path:

- the extracted column and sense amplifier, with the fifteen unselected columns reduced to what they put on SBL and
  SL (the select pair as one kit device pair at m=15, and fifteen times each extracted capacitor of sbl, the rest of
  RBL and SL),
- the 10 fF SBL wire and the 300 fF SL wire of the macro, DOUT loaded by a kit inv_1 and 10 fF,
- precharge, ReadSyn and RWL_EN with the sequencer's 200 ps edges, each through a kit buf_2 on its own supply,
- per word line a kit nor2_1 on RWL_EN inverted once and the row decode, with 33 fF for the other columns' cells,
- Gear integration at trtol 3.

model_match checks the reduced columns of both decks against the extracted column at every corner and stops if a
value is more than 1 % off. read_word clears every measure before a frame, finds ReadSyn's rise and fall at the pin
in each frame, and counts a frame whose DOUT does not cross while ReadSyn is high as a bit error with an access of
1 s. A frame without a ReadSyn pulse, or a run without DOUT, stops ngspice with exit code 1.

## Checks
The reduction was checked against copies of read_word with the fifteen columns as full extracted column instances,
holding the macro benches' stored state with row 3 as 0xC3A5, both at reltol 1e-4 and not kept as benches:

| corner | fifteen full columns (ns) | reduced (ns) | difference |
|---|---|---|---|
| tt | 17.57 | 17.50 | -0.4 % |
| fs | 78.69 | 78.49 | -0.3 % |

Every '1' after a '0' agreed within 0.4 %, and the first frame, whose precharge starts from the operating point,
within 1.2 %. At the usual trtol of 7 and reltol 1e-3 the two differed by up to 6 % (9 % in the first frame), which is
the integration and not the reduction. read_word as it stands (trtol 3) read 17.47 ns at tt and 77.77 ns at fs, 0.2 and
0.9 % short of the reduced deck at reltol 1e-4.

The nor2_1 was chosen over an and4_1, which has the row driver's NAND4 and inverter, because its RWL reaches VDD/2
closer to the row driver's time. With 35 fF on RWL, from ReadSyn at VDD/2 to RWL at VDD/2, and RWL's 10 to 90 %
rise (plain ngspice, the row driver's schematic with row 5 addressed):

| corner | row driver (ns) | nor2_1 (ns) | and4_1 (ns) |
|---|---|---|---|
| tt | 0.65, 0.91 | 0.70, 1.13 | 0.41, 0.58 |
| ss | 1.71, 2.27 | 2.08, 3.20 | 1.12, 1.55 |
| ff | 0.49, 0.70 | 0.53, 0.89 | 0.34, 0.51 |
| sf | 1.36, 1.89 | 1.50, 2.40 | 0.77, 1.13 |
| fs | 0.50, 0.70 | 0.54, 0.87 | 0.34, 0.45 |

With the row driver's schematic driving RWL and CG of the sixteen full columns at tt (reltol 1e-4, not kept), the
access was 17.36 ns, 1.2 % under the same columns with the nor2_1 and 0.6 % under read_word as it stands.

## Result
`signoff sim signoff/diet_sense.toml model_match --corner CORNER` on the new decks:

| corner | model (ns) | transistors (ns) | error | macro_rw, CI of 12caee5 (ns) | read_word against macro_rw |
|---|---|---|---|---|---|
| tt | 17.10 | 17.47 | 2.1 % | 17.3 | +1.0 % |
| ss | 47.69 | 48.34 | 1.3 % | 47.5 | +1.8 % |
| ff | 10.01 | 10.20 | 1.9 % | 10.1 | +1.0 % |
| sf | 16.75 | 16.96 | 1.3 % | 16.8 | +1.0 % |
| fs | 78.47 | 77.77 | 0.9 % | 84.6 | -8.1 % |

The stretch row read_1v3 read no bit wrong in 50 mismatch samples at ss, 1.3 V, 0 C, with access from 55.6 to
78.6 ns. read_word costs about three times its former CPU time, mostly in the sixteen word-line drivers and the
tighter step control.

## Open
At fs read_word reads 8 % faster than macro_rw. A macro_rw run at fs on the working tree
(`signoff sim signoff/diet_sense.toml macro_rw --corner fs`) gave 84.44 ns, and its write left the erased bits of
row 3 at 0.9794 V, while read_word's erased bits sit at 0.990 V. At fs the access rises by about 14 ns for 10 mV
less erased level, and read_word with its erased level at 0.9794 V read 92.11 ns, 9 % above macro_rw. Part of that
is the order of the reads. A copy with sixteen full columns that reads row 3 across the columns as macro_rw does
(stored levels, 0.990 V, trtol 3) read 74.94 ns, against 78.69 ns for the full columns of the first check read as
read_word does (reltol 1e-4) and 77.67 ns for read_word at trtol 3, so the order accounts for 3 to 5 %. The rest was
not traced.
