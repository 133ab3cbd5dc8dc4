# diet-sense datasheet

diet-sense is a 256-bit (16 words of 16 bits) multi-time-programmable memory for SKY130 built from logic-process devices
only. A bit is a floating gate shared by a pMOS coupling capacitor (Cc), a pMOS tunnelling capacitor (Ct) and a
thick-oxide readout nMOS (Mr), with a thick-oxide select nMOS (Ms) to the column bitline. Erase and program use
Fowler-Nordheim tunnelling through Ct from the VPP pin. Reads are serial, one bit every four clock cycles, through one
single-ended sense amplifier whose reference is a string of three long pMOS with their gates at VSS.

Every figure here names the run that made it and says whether it comes from the schematic or from the drawn layout.
The column (16 cells and their select) and the sense amplifier are drawn, and the macro benches simulate them from
their extracted layouts (capacitance only). The row driver, the column driver and the power hold are not drawn and are
simulated as schematics.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.4 to 1.95 V | core supply |
| VPP | supply | 4.75 to 5.25 V | erase and program supply; may be off in read and standby, and may rise before or after VDD |
| CLK | in | VDD | 2.56 MHz read clock, four cycles a bit; may stop outside read |
| RST_N | in | VDD | sequencer reset, active low |
| MODE[1:0] | in | VDD | 00 standby, 01 read, 10 erase, 11 program |
| A_ROW[3:0] | in | VDD | word address |
| A_COL[3:0] | in | VDD | bit address, sampled at the start of each bit |
| DIN[15:0] | in | VDD | write word, captured on entry to program |
| DOUT | out | VDD | serial data, held between bits |
| READY | out | VDD | high while DOUT holds the bit of the sampled address |

## Operation

Erase and program are decoded directly from MODE, so they need no clock. A write is done as follows:

1. Set A_ROW and MODE = 10 (erase) for t_E. Every bit of the row becomes 1.
2. Return MODE to 00, set DIN, then set MODE = 11 (program) for t_P. Bits where DIN is 0 become 0. DIN must be valid
   when MODE enters program and held for t_DH after it. DIN may change after that.
3. Return MODE to 00. The pulse ends as soon as MODE leaves the write code, with or without the clock.

The pulse length follows VPP. At any VPP from 4.75 to 5.25 V, which covers a 5 V host rail of 5 %, t_E = t_P =
400 ms. A host that holds VPP at 5.0 V or above may use 50 ms.

Inside the macro, program lifts the source line SL to VDD before any CG rises, and SL stays up after the pulse until
every CG and TG is back below about 1 V, so Mr's gate never sees a whole erased FG. SL stays at VSS in erase.

In read the host runs the clock and sets MODE = 01. The sequencer counts eight rising clock edges after read entry and
starts the first bit frame at the ninth. Each frame is four cycles: precharge in cycle 0, ReadSyn and the word line in
cycle 1, and READY rises when ReadSyn falls. A_COL must be stable at the start of cycle 0 and may change in cycles 2
and 3.

The host may leave read at any time, with the clock running or stopped. Leaving read ends the frame at once: ReadSyn,
the read word line and READY fall and precharge turns off within a few ns of MODE, without a clock edge. DOUT is
valid again only at the next READY. Every read entry runs the whole settle again, so t_REC is the same after a write.

![One read frame of a '1' after a '0', macro_rw at tt, drawn by python3 doc/plots/plot_read_frame.py](plots/read_frame.png)

| parameter | value | basis |
|---|---|---|
| VPP for writes | 4.75 to 5.25 V | cell_window, gate_stress |
| t_E, erase pulse, VPP 4.75 to 5.25 V | 400 ms | cell_window at VPP 4.75, 5.0 and 5.25 V |
| t_P, program pulse, VPP 4.75 to 5.25 V | 400 ms | as t_E |
| t_E and t_P, VPP 5.0 to 5.25 V | 50 ms | cell_window at VPP 5.0 and 5.25 V |
| DIN setup to MODE entering program | 0 ns | the data latch is transparent until program reaches the column driver |
| t_DH, DIN hold after MODE enters program | 1 us | din_hold row (macro_rw) |
| t_REC, read entry to the first ReadSyn | the tenth rising CLK edge after MODE enters read, 9 to 10 clock periods (3.52 to 3.91 us) | the sequencer's settle count of 8, two of them in its entry synchroniser |
| first READY | one clock period after the first ReadSyn | the sequencer |
| bit period | 4 clock cycles, 1.5625 us | 640 kb/s |
| standby between write modes | any length, the clock may stop | MODE passes through 00 |

## Cell levels

Written as the macro writes them (SL at VSS in erase and at VDD in program, '1' bits of the programmed row inhibited at
VPP/2), ten writes of each data history, with every pulse length that the table above allows at the VPP
(`signoff sim signoff/diet_sense.toml cell_window --corner CORNER`, schematic cell, from the clean-clone
`bash .ci/run` of commit 754479f).

| figure | VPP | pulses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| lowest erased level (V) | 4.75 V | 400 ms | 1.016 | 1.019 | 1.012 | 1.018 | 1.014 |
| highest programmed level (V) | 4.75 V | 400 ms | -0.136 | 0.037 | -0.321 | -0.031 | -0.200 |
| lowest erased level (V) | 5.0 V | 50 ms | 0.995 | 0.997 | 0.990 | 0.996 | 0.992 |
| highest programmed level (V) | 5.0 V | 50 ms | -0.008 | 0.135 | -0.171 | 0.089 | -0.069 |
| lowest erased level (V) | 5.0 V | 400 ms | 1.254 | 1.256 | 1.251 | 1.256 | 1.252 |
| highest programmed level (V) | 5.0 V | 400 ms | -0.646 | -0.439 | -0.751 | -0.528 | -0.698 |
| lowest erased level (V) | 5.25 V | 50 ms | 1.234 | 1.235 | 1.231 | 1.235 | 1.233 |
| highest programmed level (V) | 5.25 V | 50 ms | -0.501 | -0.281 | -0.645 | -0.373 | -0.574 |
| erased level crept over ten writes, worse pulse (V) | 5.25 V | 50 and 400 ms | 1.482 | 1.493 | 1.478 | 1.496 | 1.475 |
| highest readout gate-to-source voltage (V) | 5.25 V | 50 and 400 ms | 4.766 | 4.778 | 4.754 | 4.768 | 4.763 |

Every erased level is at 0.990 V or above and every programmed level at 0.135 V or below, the levels that the read
benches start from, and each of these figures has a row at every corner. With 400 ms pulses at 5.25 V the window is
wider than needed, and the erase saturates: a bit kept at '1' creeps to about 1.5 V with either pulse, so the readout
gate stays under 4.8 V in cell_window and under 4.9 V in the whole macro (gate_stress, every bit at 1.55 V).

A programmed bit of a row that is not written moves up by up to 20 mV for each write of another row at VPP 5.25 V with
400 ms pulses (cell_window, a bit at -1.1 V). The move falls steeply as the level rises and is under 0.5 mV a write
from the levels that 50 ms pulses leave, so it stops well below 0.135 V.

The pulse each level needs, from the macro model at tt (`make model_records`, coupling maps from the model_cell
bench), shows how far each pulse of the table is from its limit:

| figure at tt, macro model | VPP 4.75 V | VPP 5.0 V | VPP 5.25 V |
|---|---|---|---|
| erase to 0.95 V from a programmed bit (ms) | 229.8 | 36.1 | 7.0 |
| program to 0.10 V from an erased bit (ms) | 129.3 | 29.6 | 7.7 |
| creep of a bit kept at '1' over 20 writes (mV) | 367 | 359 | 267 |

The programmed levels above are read 100 us after the pulse, while Mr's drain still holds the charge that SL left on
it. That holds FG up by 22 to 48 mV at tt, ss and fs (macro model note), so the listed programmed levels are on the
high side. The macro benches set the rows they do not write at 0.990 V (erased) and 0.135 V (programmed), the worst
of these levels over the corners.

![FG of one cell through an erase and a program pulse](plots/cell_window.png)

The curve is made by `make plots` (doc/plots/plot_cell_window.py, plain ngspice at tt, 27 C, schematic cell). During the
pulses FG includes the coupling from CG, TG and SL, and the last points show the standby levels after the pulse.

## Retention and disturb

The estimate integrates tunnelling alone (Fowler-Nordheim and direct, through the ideal oxide) through Cc, Ct and
Mr's gate in standby. Each oxide's voltage is the kit's gate charge over that oxide divided by its oxide capacitance,
with the channel, overlap and fringe charge of Cc and Ct taken apart (`make retention`, all five corners at 0, 27 and
70 C, schematic cell). The method is in the retention note.

| start level | tt, 27 C | tt, 70 C | worst of the corners and temperatures |
|---|---|---|---|
| erased 0.990 V, after 1 month | 0.973 V | 0.978 V | 0.962 V (sf, 0 C) |
| erased, after 1 year | 0.859 V | 0.890 V | 0.805 V (sf, 0 C) |
| erased, after 10 years | 0.611 V | 0.661 V | 0.533 V (sf, 0 C) |
| programmed 0.135 V, after 1 year | 0.141 V | 0.143 V | 0.151 V (ff, 70 C) |
| programmed, after 10 years | 0.183 V | 0.205 V | 0.255 V (ff, 70 C) |

A row whose '1' bits sit at a ladder of erased levels, each after a '0' at 0.255 V, is read on the whole macro
(`make decayed_reads`, extracted column and sense amplifier). The lowest erased level at which every '1' reads within
300 ns is:

| fs, 0 C, 1.95 V | fs, 0 C, 1.4 V | fs, 70 C, 1.95 V | fs, 70 C, 1.4 V | sf, 0 C | sf, 70 C, 1.95 V | sf, 70 C, 1.4 V |
|---|---|---|---|---|---|---|
| 0.915 V | 0.915 V | 0.86 V | 0.81 V | 0.70 V | 0.70 V | 0.53 V or lower |

The fs, 0 C figures come from a 5 mV ladder; the set's coarser ladder gave 0.93 V there.

- The single-ended read first fails at fs, 0 C, at both supply ends. The estimate takes the erased level below
  0.915 V there after 174 to 189 days, about six months. At fs and 70 C the read lasts about two years at 1.95 V and
  more than three at 1.4 V. This is a property of the specified cell, whose Cc and Ct are thin-oxide devices, and it
  is the main open risk of the macro. The differential two-cell bit that the specification names as later work is
  the remedy.
- After ten years at 70 C the erased level lies between 0.625 V (sf) and 0.693 V (fs), and the programmed level
  between 0.170 V (ss) and 0.255 V (ff). A differential read must tell these apart.
- A read leaves CG and TG at VSS, so read disturb equals the standby loss. Mr's thick oxide adds nothing measurable
  (2e-41 A).
- Program inhibit moves an erased '1' bit of the programmed row by -0.026 mV per 50 ms pulse at VPP 5.0 V and
  -0.048 mV at 5.25 V. A bit crept over ten writes moves by -0.48 mV and -1.17 mV, almost all of it
  Fowler-Nordheim. Adding direct tunnelling changed the cell_window figures by at most 0.11 mV.
- The estimate leaves out trap-assisted tunnelling, stress-induced leakage after cycling, detrapping, the
  temperature dependence of the barrier, Lee and Hu's correction function (taken as one), the gate-to-extension
  work-function difference and the leakage of Mr and Ms. Each of these adds loss.
- "Open-source floating-gate cell for analogue synapses" (Electronics Letters, 2024) reports a first retention
  measurement of a floating gate on this kit. Only its abstract was available, so no figure of it is compared.

## Read figures

From the clean-clone `bash .ci/run` of commit 12caee5. The macro benches (macro_rw, read_current) run the extracted
column and sense amplifier with the drivers and the power hold as schematics. Access is ReadSyn at VDD/2 to DOUT at
VDD/2, the worst of both bit orders over the written row and an untouched row read at 640 kb/s.

| figure | tt (1.8 V, 27 C) | ss (1.4 V, 0 C) | ff (1.95 V, 70 C) | sf (1.4 V, 70 C) | fs (1.95 V, 0 C) | limit |
|---|---|---|---|---|---|---|
| read access (ns) | 17.3 | 47.5 | 10.1 | 16.8 | 84.6 | at most 300 |
| bit errors, one word written and read back | 0 | 0 | 0 | 0 | 0 | 0 |
| ReadSyn edge from its clock edge (ns) | 1.29 | 1.64 | 1.29 | 1.49 | 1.30 | at most 5 |
| highest readout gate-to-source voltage (V) | 3.79 | 3.90 | 3.96 | 3.87 | 3.88 | at most 5.5 |
| FG move of the next row, 500 us after a program (mV) | 3.61 | 2.92 | 0.31 | 0.62 | 2.32 | at most 10 |
| FG move over supply ramps and a VDD dip (mV) | 0.36 | 0.21 | 0.32 | 0.09 | 0.23 | at most 10 |

The read supply current, averaged over 640 kHz serial reads of an alternating word at 1.8 V, 27 C, tt, is 0.171 uA
(limit 1.5 uA). The reference branch draws 3.77 nA after a '1' resolves at ff (limit 10 nA). At VPP 5.25 V with every
bit at the erased level crept over ten rewrites, the readout gate sees at most 4.77 V at ss and 4.83 V at sf.

The sense ratio is the lesser of the least Ion over the greatest Iref and the least Iref over the leakage of 15
unselected cells in the worse stored state plus the selected one, over 50 cells and 50 reference branches of their
own mismatch in each of four seeded runs (sense_margin, extracted column and sense amplifier, cells written as the
macro writes them).

| condition | least ratio of four runs | limiting side |
|---|---|---|
| sf, 1.4 V, 0 C | 118.0 | Iref over leakage |
| sf, 1.4 V, 70 C | 6.00 | Iref over leakage |
| sf, 1.95 V, 0 C | 189.7 | Ion over Iref |
| sf, 1.95 V, 70 C | 21.9 | Iref over leakage |
| fs, 1.4 V, 0 C | 23.7 | Ion over Iref |
| fs, 1.4 V, 70 C | 67.3 | Ion over Iref |
| fs, 1.95 V, 0 C | 8.98 | Ion over Iref |
| fs, 1.95 V, 70 C | 27.3 | Ion over Iref |

Fifty mismatch draws of the column and sense amplifier at 1.3 V, ss, 0 C read the stored word 0xA5C3 with no error
(read_word, stretch row).

![Ion and Iref over one sense_margin run at the two limiting conditions](plots/sense_ratio_spread.png)

The plot is made by `make long_plots` (doc/plots/plot_sense_ratio.py, one seeded sample of sense_margin at each
condition, extracted column and sense amplifier).

## Macro model

model/diet_sense_model.sv is a real-number model of the macro for system simulation. It contains the read
sequencer's RTL, keeps each floating gate as a voltage, writes it by the tunnelling law integrated over the pulse,
and reads it with the equations below. Its equations, parameters and long records are in the macro model note.

A '1' resolves at

    t1 = C_SBL (V_PRE - V_TRIP) / (Ion(FG) + 15 I_LEAK - I_REF) + t_D

after ReadSyn rises, with Ion(FG) = I_S ln^2(1 + exp((FG - V_T) / (2 n U_T))) referred to the stored level. A bit
whose net current is not positive, or whose t1 falls after ReadSyn, reads '0'. The parameters come from the
extracted column and sense amplifier at each corner (benches/model_match_blocks.sp). model_match reads the stored
word of read_word on the model and on the transistors at the same corner:

| corner | model (ns) | transistors (ns) | error | model's read ratio |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 20.04 | 19.91 | 0.7 % | 168 |
| ss, 1.4 V, 0 C | 56.99 | 56.24 | 1.3 % | 220 |
| ff, 1.95 V, 70 C | 11.90 | 12.41 | 4.2 % | 68 |
| sf, 1.4 V, 70 C | 17.45 | 15.81 | 10.4 % | 5.2 |
| fs, 1.95 V, 0 C | 99.70 | 91.93 | 8.4 % | 18 |

The figures are from the same CI run. The transistor read is read_word's (16 bits of one column, PWL frames through
1 kohm), and the error limit is 15 %. The model's read ratio is the lesser of Ion at the stored erased level over Iref
and Iref over the leakage of 16 deselected erased cells, without mismatch.

## Read sequencer

rtl/read_sequencer.sv times precharge, ReadSyn and the read word line. In the macro benches it runs inside ngspice
by co-simulation, its outputs driven through kit buffers as transistors. Its own bench (benches/sequencer_bench.sv)
wraps it with the macro model in Icarus and reads written words in both bit orders, changes MODE in every phase of
the frame, stops and restarts the clock and asserts reset mid-frame. The reset test checks every output for X or Z
after reset and through the first frames. flow/sequencer_flow.sh takes it through the stock OpenROAD flow on
sky130_fd_sc_hd at the 2.56 MHz read clock and times the routed block with one Liberty corner loaded at a time and a
5 % derate.

| figure (commit 12caee5, CI) | value | limit |
|---|---|---|
| sequencer bench failures (199 bits, t_REC 3.81 us) | 0 | 0 |
| unknown outputs after reset | 0 | 0 |
| violations after routing | 0 | 0 |
| setup and hold slack, ss, 1.40 V, -40 C Liberty (ns) | 14.35 and 1.90 | at least 0 |
| setup and hold slack, ff, 1.95 V, -40 C Liberty (ns) | 18.57 and 0.29 | at least 0 |

The routed block holds 122 cells and 30 taps in a 60 by 60 um die. The -40 C Liberty views are the worse of the
kit's two at each supply.

## Area

| block | size | area | basis |
|---|---|---|---|
| column, 16 cells and select | 9.6 x 63.8 um | 612.5 um^2 | drawn (`signoff run signoff/column.toml`) |
| sense amplifier | 31.7 x 30.2 um | 959.2 um^2 | drawn (`signoff run signoff/sense_amp.toml`) |
| array of 16 columns | | 9,800 um^2 | 16 drawn columns side by side, as arithmetic |
| row driver, column driver, power hold | | about 16,800 um^2 | not drawn: 1,360 transistors, most of them thick-oxide, at an assumed 12 um^2 each with wiring and high-voltage spacing, and about 420 um^2 of MIM capacitors in the power hold |
| macro | | about 0.028 mm^2 | the sum, an estimate |

A bit of the drawn column takes 36.5 um^2 (9.6 um by a 3.8 um row pitch), against the 150 um^2 cell reported in "A
Low-Power, Single-Poly, Non-Volatile Memory for Passive RFID Tags" (sections 5 and 6).

![Layout of the column](plots/column_layout.png) ![Layout of the sense amplifier](plots/sense_amp_layout.png)

The floating gates of the column are short poly lines shielded by CG poly and local interconnect, so each sees 0.24 fF
to nets other than its own CG (extracted). The first drawing, with 1.1 fF, lowered the written erased level by 54 mV
and raised the programmed level by 0.48 V at fs. The sign-off rules cannot check the 2.0 um spacing between
high-voltage wells in the column, because the CG and TG wells hold thin-oxide devices, which may not carry the
high-voltage marking. The layout script checks every such spacing itself and writes no layout if one is short.

## Limits of the figures

- The tunnelling model covers Fowler-Nordheim and direct tunnelling through an ideal oxide, placed on Ct only. The
  retention figures add Cc and Mr by arithmetic, with each oxide's voltage from the kit's gate charge. They leave out
  trap-assisted and stress-induced leakage and are therefore optimistic; even so, the single-ended read fails after
  about six months at fs, 0 C.
- The drivers and the power hold are schematics with estimated wire loads.
- The power hold's VDD-good trip is a fraction of VPP set by a ladder of matched thick nMOS, so it follows VPP by
  about 0.2 V per volt. Over the five corners, the four crossings and VPP 4.75 to 5.25 V it releases the hold between
  1.03 and 1.23 V of VDD and sets it again in a dip between 0.92 and 1.16 V, and it draws at most 4.3 nA from VPP
  (power hold bench at nominal devices, corner crossings note). The ladder's nMOS each need an isolated p-well over
  deep n-well, which the undrawn block assumes.
- The macro model's read follows one delay from the trip to DOUT. At sf it is 10 % slower than the transistors,
  because there the decision inverter's delay depends on how fast SBL falls below the trip.
