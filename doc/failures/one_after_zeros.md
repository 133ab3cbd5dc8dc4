# Slow '1' reads after a run of '0' reads

## What failed
At fs a '1' that followed several '0' reads took about twice as long as a '1' after a '1'. In the macro at fs, with
Gear integration in the read phase, the '1' decisions of a rewritten row slowed frame by frame and two of them came
after ReadSyn had fallen. A copy of the read_word bench (16 bits of one column, stored 0xA5C3, so bit 6 is a '1' after
four '0's), run with Gear integration at fs, 1.95 V, 0 C with every erased bit at 0.99 V, took 202 ns for bit 6
against 105 to 179 ns for the other '1's.

## Cause
The reference branch fed SBL directly. During a '0' read nothing opposes the reference but picoamps of leakage, so it
charged SBL from the clamp level towards VDD, and the precharge can only pull SBL up. After four '0' reads SBL started
the next read at 1.87 V instead of 1.41 to 1.50 V, and the cell had to discharge the extra swing together with the channel
charge that the long string had stored at that higher level. The string's channel charge, the first suspect, is the smaller part:
with SBL held to the clamp level the spread between frames fell to about 10 %.

## Fix
The reference branch now feeds the drain of the clamp (clamp_top) instead of SBL. SBL can then never rise above the
clamp level, whatever the reads before, and the precharge restores clamp_top to VDD every frame. The same copy of read_word
with the same cell then started every read between 1.34 and 1.41 V and took 125 to 141 ns for every '1', bit 6
included. The pattern stays in the benches: read_word
reads a '1' after four '0's, and macro_rw's written word has one at bits 10 to 14.
