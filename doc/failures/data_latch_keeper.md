# Data latches flipped during the program pulse

## Failure

A copy of the whole-macro bench that erased row 11 (stored 0x0000) and programmed 0x6C39 read 8 bit errors at ss,
1.95 V, 70 C: every '1' of the word ended programmed, at -0.14 to -0.16 V. The column driver's data latches of all
eight '1' columns flipped from '1' to '0' 0.8 ms after DIN was cleared, while program, its buffers, VDD-good and every
supply stayed steady at the time points around the flip. The written word depended on the integration settings of
the write phase, so it was not a property of the circuit.

## Runs

We reran the write phase alone (scratch decks, not kept), each to the end of the program pulse. "Previous" is the
column driver and power hold as they were, "keeper" the column driver with the keeper reordered (below), and "new
hold" the mended power hold of the power hold failure note.

| circuit | deck | condition | step limit | '1' latches flipped | CPU (s) |
|---|---|---|---|---|---|
| previous | macro with the co-simulated sequencer | ss, 1.95 V, 70 C, row 11 | 100 us | 8 of 8 | 258 |
| previous | same | same | 30 us | 8 of 8 | 430 |
| previous | same | same | 10 us | 0 | 753 |
| previous | same, Newton iteration limit 40 | same | 100 us | 8 of 8 | 283 |
| previous | sequencer outputs tied at their idle levels | same | 100 us | 0 | 276 |
| previous | same | same | 30 us | 0 | 364 |
| previous | macro with the co-simulated sequencer | same, row 14, 0x9D42 | 100 us | 0 | 276 |
| previous | sequencer outputs tied at their idle levels | tt, row 3, 0xC3A5 | 100 us | 8 of 8 | 270 |
| previous | same | same | 10 us | 8 of 8 | 735 |
| keeper | same | same | 100 us | 0 | |
| keeper | macro with the co-simulated sequencer | ss, 1.95 V, 70 C, row 11 | 100 us and 30 us | 0 | 267, 403 |
| keeper | whole macro_rw, previous sequencer | tt, row 3 | 100 us | 8 of 8 | |
| keeper, new hold | whole macro_rw | tt and fs, row 3 | 100 us | 0 | |

No step limit, tolerance or iteration setting made the write safe, and whether a run flipped followed no trend in
the step. Every flip took the latch to the value of the cleared DIN.

## Cause

Two weak spots were found.

- The latch holds its state through a clocked-inverter keeper: a pMOS and an nMOS gated by the stored bit, in series
  with a pMOS and an nMOS gated by program. The program-gated devices sat next to the latch node. With a '1' stored
  the bit-gated pMOS is off, so the node between the two pMOS was tied to nothing and rested at about 0.4 V, where the
  subthreshold currents of the two off devices balance. In the step that flipped the latch at tt that node was solved
  at VDD, and the program-gated pMOS, whose gate is low through the whole pulse, drove the latch node high. A long
  write step leaves almost no capacitance in the equations, so a node held only by leakage can land anywhere the
  solver puts it.
- With the keeper reordered, a whole-macro run at tt with the previous power hold still flipped. The previous VDD-good
  sense was a string of diodes and a VDD-gated nMOS carrying sub-nA currents on nodes with no capacitance of their
  own, the same kind of node as the keeper's. We did not find the exact path in that run. No flip was seen once the
  mended power hold was in, whose ladder nodes have MIM capacitors across them.

A third change was tried and withdrawn: driving the latch input from the stored bit during program, so that an open
input gate could only write back the stored value. It did not stop the flip at ss, 1.95 V, 70 C with the previous
power hold, and it raised the readout gate stress of gate_stress at sf and VPP 5.25 V from 4.88 to 5.01 V, so the
column driver keeps its plain input inverter.

## Fix

The program-gated devices of the keeper now sit at the rails and the bit-gated devices next to the latch node, so in
hold the node between each pair is tied to VDD or VSS by a device that is fully on. The power hold was mended for its
own trip faults, and its sense nodes no longer rest on leakage alone.

## Coverage

- macro_rw prints latch_errors, the columns whose TG is not at VINH for a '1' or at VSS for a '0' 10 us before the
  program pulse ends, and the row write_latches holds it to 0 at every corner.
- `make heldout_write` writes row 11 with 0x6C39 at ss, 1.95 V, 70 C and reads it back (rows heldout_write_read and
  heldout_latches of the crossing configuration), and `make macro_rw_vpp_low` writes with the 400 ms pulses at fs and
  ss. Their results are in the corner crossings note.
