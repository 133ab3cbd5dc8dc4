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

The table lists what has been simulated so far. Every figure is from the schematic (transistors with estimated wire
loads); nothing is drawn yet, so no figure is extracted. The sign-off command prints the full table in
`build/signoff/diet_sense/spec/table.md`.

RESULTS_TABLE

Figures still short of the specification, and every part not built yet, are listed in `signoff/pending`.

## Set-up and use

The project needs the tools of this machine's image: ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog 13,
Python 3 with pytest, and the sign-off command `signoff` with the SKY130 kit in `$PDK_ROOT`. `signoff` is the project's
sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

| command | what it does |
|---|---|
| `make macro_rw` | builds the tunnelling model and the sequencer, then erases, programs and reads back one word on the whole macro at tt |
| `make test` | builds the same and runs the project's own tests, as CI does |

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
