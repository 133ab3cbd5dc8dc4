# diet-sense datasheet

diet-sense is a 256-bit (16 words of 16 bits) multi-time-programmable memory for SKY130 built from logic-process devices
only. A bit is a floating gate shared by a pMOS coupling capacitor (Cc), a pMOS tunnelling capacitor (Ct) and a
thick-oxide readout nMOS (Mr), with a thick-oxide select nMOS (Ms) to the column bitline. Erase and program use
Fowler-Nordheim tunnelling through Ct from the VPP pin. Reads are serial, one bit every four clock cycles.

Every figure here is from the schematic with estimated wire loads, at the corner named, and names the bench that made it.
Nothing is drawn yet, so no figure is from an extracted layout and the area is not known yet.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.4 to 1.95 V | core supply |
| VPP | supply | 5.0 V | erase and program supply; may be off in read and standby, and may rise before or after VDD |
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
2. Return MODE to 00, set DIN, then set MODE = 11 (program) for t_P. Bits where DIN is 0 become 0.
3. Return MODE to 00. The pulse ends as soon as MODE leaves the write code, with or without the clock.

In read the host runs the clock and sets MODE = 01. The sequencer holds READY low for 8 clock cycles (t_REC), then reads
one bit every four cycles: precharge in cycle 0, ReadSyn and the word line in cycle 1, and READY rises when ReadSyn falls.
A_COL must be stable at the start of cycle 0 and may change in cycles 2 and 3.

| parameter | value | basis |
|---|---|---|
| t_E, erase pulse | 50 ms | cell_window at tt, VPP 5.0 V |
| t_P, program pulse | 50 ms | cell_window at tt, VPP 5.0 V |
| t_REC, read entry to first ReadSyn | 8 clock cycles, 3.125 us | the sequencer's settle count |
| bit period | 4 clock cycles, 1.5625 us | 640 kb/s |
| minimum VPP for writes | 5.0 V | at 4.75 V the window falls to 0.52 V (cell_window) |

## Cell levels

| figure | value | bench |
|---|---|---|
| erased FG after t_E | 0.99 V | cell_window, tt |
| programmed FG after t_P | -0.11 V | cell_window, tt |
| window at VPP 4.75 / 5.0 / 5.25 V | 0.52 / 1.10 / 1.91 V | cell_window, tt |
| inhibit disturb a program pulse at VINH | 0.15 mV | cell_window, tt |

![FG of one cell through an erase and a program pulse](plots/cell_window.png)

The curve is made by `make plots` (doc/plots/plot_cell_window.py, plain ngspice at tt, 27 C). During the pulses FG
includes the coupling from CG and TG, and the last points show the standby levels after the pulse.

The tunnelling model is Fowler-Nordheim alone. Direct tunnelling through the 4.23 nm oxide below about 3 V is not
modelled, so the disturb figure and any retention estimate from it are optimistic.

## Read figures

From the CI sign-off run of 2026-12-20 (`signoff run signoff/diet_sense.toml`, schematic).

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| write and read-back bit errors (32 bits, macro_rw) | 0 | 0 | 0 | 0 | 0 |
| access, ReadSyn 50 % to DOUT 50 % (ns, macro_rw) | 20.9 | 79.9 | 10.9 | 11.0 | 363 |
| highest Mr gate to source in writes (V, macro_rw) | 4.92 | 5.20 | 4.72 | 4.98 | 4.94 |
| FG move over supply ramps and a VDD dip (mV, power_up) | 2.34 | 0.45 | 3.27 | 0.12 | 0.18 |

The fs access figure is over the 300 ns limit and is listed as unmet. The bench runs the clocked read with device
bypass, and the same bench without bypass gave 219 ns at fs.

| figure | value | bench |
|---|---|---|
| read supply current, VDD and VPP, alternating word, 640 kb/s | 0.106 uA | read_current, tt |
| reference current after a '1' resolves | 3.73 nA | ref_static, ff |
| sense ratio, worst of 50 samples | 3.83 (fs, 1.95 V, 0 C), 5.53 (sf, 1.4 V, 70 C) | sense_margin |
| read at 1.3 V, bit errors over 50 samples | 0 | read_word, ss, 0 C |

## Not yet characterised

The area is not known until the column and the sense amplifier are drawn. The macro model, the sequencer's sign-off
bench, reset test and flow are not built yet.
