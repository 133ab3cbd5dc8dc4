# diet-sense

diet-sense is a 16-word by 16-bit multi-time-programmable memory macro for SKY130 that needs no mask beyond the logic
process. It holds ID, configuration and trim bits for a passive UHF tag. Each bit stores charge on a floating poly gate
shared by two thin-oxide pMOS capacitors and a thick-oxide readout nMOS, and is written by Fowler-Nordheim tunnelling from
a 5 V VPP pin. Bits are read serially at 640 kb/s from a 1.4 to 1.95 V supply by one single-ended sense amplifier whose
reference is a string of long pMOS with their gates at VSS, so the macro needs no bias generator.

```
            MODE A_ROW                    DIN  A_COL CLK RST_N
              |    |                        |      |    |
       +------+----+-----+          +-------+--+   |    |
 VPP --| power hold,     |          | column   |   | +--+--------------+
 VDD --| mode decode, SL |--+------>| driver   |   | | read sequencer  |
       +-----------------+  |       | latches, |   | | (SystemVerilog) |
       +-----------------+  |       | TG, sel  |   | +--+--------------+
       | row driver      |<-+       +----+-----+   |    | pre_n readsyn rwl_en col
       | predecode, XOR, |             TG|  csel   |    |
       | level shift, CG |   CG, RWL  +--+---------+----+--+
       +--------+--------+----------->| 16 x 16 bit cells   |
                                      | (FG, Cc, Ct, Mr, Ms)|
                                      +----------+----------+
                                                 | SBL
                                      +----------+----------+
                                      | sense amplifier     |--> DOUT
                                      +---------------------+
```

## Results

Every figure is from the schematic (transistors with estimated wire loads). Nothing is drawn yet, so no figure is
from an extracted layout. The sign-off command writes the full table to `build/signoff/diet_sense/spec/table.md`.

Run: `signoff run signoff/diet_sense.toml` in a fresh clone by `.ci/run`, 2026-12-20, verdict SIGNOFF OPEN, 140 CPU
minutes. Figures are the worst over the row's corners and samples.

| row | limit | figure | where |
|---|---|---|---|
| write_read_tt, bit errors | 0 | 0 | tt |
| write_read, bit errors | 0 | 0 | all five corners |
| read_access | at most 300 ns | 363 ns (unmet, pending) | fs; 10.9 to 79.9 ns at the other corners |
| read_current | at most 1.5 uA | 0.106 uA | tt, 1.8 V, 27 C |
| sense_ratio | at least 3 | 3.83 | fs, 1.95 V, 0 C, 50 samples |
| ref_static | at most 10 nA | 3.73 nA | ff, 1.95 V, 70 C |
| power_up, FG move | at most 10 mV | 3.27 mV | ff |
| model_access | at most 15 % | not built | |
| sequencer bench, reset test and flow rows | | not built | |
| read_1v3 (stretch), bit errors | 0 | 0 | ss, 1.3 V, 0 C, 50 samples |
| fg_gate_max (project row), Mr gate to source | at most 5.5 V | 5.20 V | ss |
| power_up_oxide (project row), tunnel oxide above 3 V | at most 1 us | 0 us | all five corners |

The read_access miss at fs comes with a caveat. The sign-off bench runs the clocked read with device bypass to stay
inside the CPU budget, and the same bench without bypass gave 219 ns at fs in an earlier CI run of this session.

Figures still short of the specification, and every part not built yet, are listed in `signoff/pending`.

## Set-up and use

The project needs the tools of this machine's image: ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog 13,
Python 3 with pytest, and the sign-off command `signoff` with the SKY130 kit in `$PDK_ROOT`. `signoff` is the project's
sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

| command | what it does |
|---|---|
| `make macro_rw` | builds the tunnelling model and the sequencer, then erases, programs and reads back one word on the whole macro at tt (about 15 CPU minutes) |
| `make test` | builds the same and runs the project's own tests, as CI does |
| `make plots` | redraws the datasheet's cell window curve (needs matplotlib) |

`bash .ci/run` is what CI runs: it installs what it uses, builds from source, runs `make test`, then
`signoff run signoff/diet_sense.toml` whole, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the macro netlist |
| models/ | the Fowler-Nordheim tunnelling model (Verilog-A, compiled with OpenVAF) |
| rtl/ | the read sequencer |
| benches/ | ngspice decks, one a figure group, and the co-simulation harness in benches/lib |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet notes, the design review table and design-failure notes |
| tests/ | the project's own tests, their cases and the planted faults |
