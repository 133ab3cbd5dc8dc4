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

The column and the sense amplifier are drawn in Magic and the macro benches simulate them from their extracted layouts
(capacitance only); the row driver, the column driver and the power hold are schematics with estimated wire loads. The
sign-off command writes the full table to `build/signoff/diet_sense/spec/table.md`.

The figures below come from the clean-clone `bash .ci/run` of commit 12caee5 (SIGNOFF PASS for column, diet_sense
and sense_amp, 7,031 CPU seconds). Macro benches run the extracted column and sense amplifier with the drivers and
the power hold as schematics, which the sign-off table labels "schematic". The model rows take their parameters from
the extracted column and sense amplifier at each corner.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| write and serial read-back of one word, bit errors | 0 | 0 at every corner | tt, ss, ff, sf, fs | extracted core, drivers schematic |
| read access, ReadSyn to DOUT | at most 300 ns | 84.6 ns | fs (1.95 V, 0 C) | extracted core, drivers schematic |
| read supply current at 640 kb/s | at most 1.5 uA | 0.171 uA | tt | extracted core, drivers schematic |
| sense ratio, pooled over 50 mismatch draws | at least 3 | 6.00 | sf, 1.4 V, 70 C | extracted column and sense amplifier |
| reference current after a '1' resolves | at most 10 nA | 3.77 nA | ff | extracted sense amplifier |
| model access time against the transistors | at most 15 % | 10.4 % | sf (1.4 V, 70 C) | model, extracted blocks |
| sequencer bench failures, reset test unknown outputs | 0 | 0 and 0 | | RTL and model in Icarus |
| sequencer routed violations | 0 | 0 | | stock OpenROAD flow, sky130_fd_sc_hd |
| sequencer slack, slow corner, setup and hold, 5 % derate | at least 0 ns | 14.35 and 1.90 ns | ss, 1.40 V | routed |
| sequencer slack, fast corner, setup and hold, 5 % derate | at least 0 ns | 18.57 and 0.29 ns | ff, 1.95 V | routed |
| reads at 1.3 V, ss, 0 C over 50 mismatch draws (stretch) | 0 errors | 0 | ss | extracted column and sense amplifier |
| readout gate-to-source voltage, VPP 5.0 V | at most 5.5 V | 3.96 V | ff | extracted core, drivers schematic |
| readout gate-to-source voltage, VPP 5.25 V, crept erased level | at most 5.5 V | 4.83 V | sf | extracted core, drivers schematic |

Four planted faults are caught: a column strap short (LVS of the column), the reference feedback gates on SBL
(reference current at ff), the reference switch on the wrong ReadSyn phase (the model's read ratio) and READY a
cycle early in the sequencer (the sequencer bench).

Figures still short of the specification, and every part not built yet, are listed in `signoff/pending`.

## Set-up and use

The project needs the tools of this machine's image: ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog 13,
Magic, Netgen and KLayout, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with pytest and NumPy, and the sign-off command `signoff` with the SKY130 kit in `$PDK_ROOT`.
`signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list.

The two commands that do all the set-up:

| command | what it does |
|---|---|
| `bash .ci/run` | the main job, as CI runs it: installs what it uses, builds the models, the sequencer and the layouts from source, runs `make test`, then `signoff run` on every configuration at the top of signoff/, prints its CPU time and `signoff/pending` |
| `make test` | builds the same and runs the project's own tests |

Other targets:

| command | what it does |
|---|---|
| `make layout` | draws the column and the sense amplifier in Magic into build/layout/ |
| `make macro_rw` | erases, programs and reads back one word on the whole macro at tt (about 17 CPU minutes) |
| `make macro_rw_vpp_low` | the same with the 400 ms pulses at VPP 4.75 V, at fs and at ss (outside CI, about 40 CPU minutes) |
| `make heldout_write` | writes 0x6C39 to row 11 and reads it back at ss, 1.95 V, 70 C (outside CI, about 20 CPU minutes) |
| `make crossings` | runs each block's shortest bench at the four crossings of the corners and the held-out word (signoff/crossings/crossings.toml, outside CI, about 35 CPU minutes) |
| `make plots` | redraws the datasheet's cell curve and layout pictures (needs matplotlib and the klayout module) |
| `make long_plots` | redraws the read-frame timing diagram from one macro_rw run at tt and the sense-ratio spread (about 19 CPU minutes) |
| `make flow` | takes the read sequencer through the stock OpenROAD flow on sky130_fd_sc_hd and times it at the slow and fast corners |
| `make retention` | estimates the charge loss of both stored states over ten years from the tunnelling model, on the oxide voltage of the kit's gate charge |
| `make decayed_reads` | reads a stored ladder of decayed erased levels on the whole macro at fs and sf, both supply and temperature ends (outside CI, about 50 CPU minutes, two runs at a time) |
| `make model_records` | runs the macro model's long records: every bit in several patterns, repeated writes of one row, pulse length against VPP |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the macro netlist |
| layout/ | the Magic Tcl scripts that draw the column and the sense amplifier |
| models/ | the tunnelling model, Fowler-Nordheim with direct tunnelling below the barrier (Verilog-A, compiled with OpenVAF) |
| rtl/ | the read sequencer |
| model/ | the real-number SystemVerilog model of the macro and its long records |
| flow/ | the OpenROAD flow script, constraints and timing of the read sequencer |
| benches/ | ngspice decks, one a figure group, and in benches/lib the co-simulation harness and the Icarus runner function |
| signoff/ | the sign-off configurations, the locked limits and the pending list; the crossing configuration in signoff/crossings/ |
| doc/ | datasheet notes, the design review table and design-failure notes |
| tests/ | the project's own tests, their cases and the planted faults |
