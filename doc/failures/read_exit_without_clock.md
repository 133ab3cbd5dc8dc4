# Read outputs held after a read exit without a clock

## What failed
The read sequencer cleared its frame and its outputs only at a rising clock edge that saw MODE outside read. The
datasheet lets the host stop the clock outside read, and erase and program need no clock. A host that reads with
A_COL = 5 and, in cycle 1 of a frame, sets MODE from 01 to 10 and stops CLK at the same moment leaves ReadSyn and the
read word-line enable high through the erase, the standby and the program that follow, so the addressed row's RWL is
high in standby. On the next read entry the stale frame runs on from the first edge: the first READY carries column 5
although A_COL is 0, and the read-entry settle (t_REC) is skipped.

The sequencer bench never saw this, because it always gave two clock edges after a mode change. Its new cases (below)
on the earlier RTL report 769 failures, among them rwl_en high in MODE 10, 00, 11 and 00 after an exit in cycle 1,
a first READY on column 5, and a first frame whose precharge, ReadSyn and READY came at read edges 4, 1 and 2 instead
of 9, 10 and 11.

The constraints had the same blind spot. MODE reached the flops' data inputs and was timed as launched from CLK,
although in clockless writes it changes at any time.

## Cause
Leaving read was a synchronous event, so it needed a clock edge that the datasheet does not promise.

## Fix
- A read clear, low while RST_N is asserted or MODE is outside read, clears the settle and frame counters, ReadSyn,
  rwl_en and READY and turns precharge off (pre_n high) at once. The column output is cleared by reset only, and it
  is sampled again at the next cycle 0.
- Read entry is released through two flops on CLK, cleared by the read clear. Every other flop waits for the second
  stage, so at the release of the clear only the first stage can change state. MODE now reaches the flops only
  through the clear.
- The two synchroniser edges are counted in the settle, which now counts six more edges. The first precharge stays
  at the ninth rising edge after read entry and the first ReadSyn at the tenth, so t_REC and every frame edge at the
  pins are as before.
- The constraints give MODE no clock and no recovery or removal check. A 5 ns max delay from the MODE pins to the
  clear pins bounds the clear instead. RST_N keeps its input delay, recovery and removal.

A read exit at a rising edge either ends the cycle that edge opens in the same instant or leaves it unopened. The
column output may then keep the old column or take A_COL, and the next cycle 0 samples A_COL again. A read entry at
an edge counts that edge or the next one, which stays within t_REC's 9 to 10 clock periods. A short visit to read,
or a MODE glitch into read, releases the synchroniser's first stage at most and starts no frame.

## Coverage
The sequencer bench leaves read in each of the four cycles of a frame and in the settle count with the clock stopped
at the same moment, to erase and program (the row is written again without a clock) and to standby. It then enters
read with A_COL = 0 and checks that the first precharge, ReadSyn and READY come at read edges 9, 10 and 11 with
column 0. A monitor fails on rwl_en, ReadSyn or READY high, or precharge on, in any mode but read. The bench also
leaves read for 5 ns, leaves it at a rising edge, and glitches MODE into read in standby. Its rule that outputs move
only at a rising edge or at reset now allows the clear on leaving read, and nothing else. The reset test checks the
synchroniser and counters for unknowns after a power-up with MODE unknown, and runs a clockless exit and write.

| run | result |
|---|---|
| sequencer_bench (`signoff sim signoff/diet_sense.toml sequencer_bench`) | 0 failures, 264 bits, 16 entries after an exit |
| sequencer_reset | 0 unknown outputs |
| sequencer_flow, ss 1.40 V and ff 1.95 V Liberty, 5 % derate | 0 violations; setup and hold slack 3.37 and 1.21 ns (ss), 4.68 and 0.17 ns (ff) |

The setup figures are the MODE clear against its 5 ns bound. The worst clocked setup slack is 14.57 ns (ss) and
18.60 ns (ff). The routed block has 112 cells with taps, 15 of them flops.
