# Cell window and the choice of pulses and read level

The pulse lengths, the read level of CG and the stored levels that the macro benches start from come from the
one-cell bench `benches/cell_window.sp`. It writes one row ten times under the macro's own write conditions: in erase
CG at VSS, TG at VPP and SL at VSS; in program CG at VPP, TG at VSS for a '0' and at VPP/2 for a '1', and SL at VDD.
Cc and Ct are the kit's MOS devices, so their C-V is in the result, and the tunnelling model sits between FG and
TG. Four cells of the row follow four data histories, and a fifth cell on an erase-inhibited row shares a column with
the first:

| cell | data written in the ten writes |
|---|---|
| one | '1' every time, so its erased level creeps |
| zero | '0' every time |
| rise | '0' and '1' in turn, ending with '1' (an erase from a programmed bit) |
| fall | '1' and '0' in turn, ending with '0' (a program over a bit erased the write before) |

FG is read in standby, with CG, TG and SL at VSS.

## Results

Run: `signoff sim signoff/diet_sense.toml cell_window --corner CORNER` (schematic cell, 5.0 V sets at the corner's
VPP). Every set writes ten times with t_E = t_P.

| figure | pulses | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| lowest erased level at VPP 4.75 V (V) | 400 ms | 1.016 | 1.019 | 1.012 | 1.018 | 1.014 |
| highest programmed level at VPP 4.75 V (V) | 400 ms | -0.136 | 0.037 | -0.321 | -0.031 | -0.200 |
| lowest erased level at VPP 5.0 V (V) | 50 ms | 0.995 | 0.997 | 0.990 | 0.996 | 0.992 |
| highest programmed level at VPP 5.0 V (V) | 50 ms | -0.008 | 0.135 | -0.171 | 0.089 | -0.069 |
| lowest erased level at VPP 5.0 V (V) | 400 ms | 1.254 | 1.256 | 1.251 | 1.256 | 1.252 |
| highest programmed level at VPP 5.0 V (V) | 400 ms | -0.646 | -0.439 | -0.751 | -0.528 | -0.698 |
| lowest erased level at VPP 5.25 V (V) | 50 ms | 1.234 | 1.235 | 1.231 | 1.235 | 1.233 |
| highest programmed level at VPP 5.25 V (V) | 50 ms | -0.501 | -0.281 | -0.645 | -0.373 | -0.574 |
| erased level crept over ten writes at VPP 5.25 V, worse pulse (V) | both | 1.482 | 1.493 | 1.478 | 1.496 | 1.475 |
| highest readout gate-to-source voltage at VPP 5.25 V (V) | both | 4.766 | 4.778 | 4.754 | 4.768 | 4.763 |

The erased level hardly depends on the history: an erase from a programmed bit ends within 1 mV of an erase from a
neutral one. The programmed level depends on VDD, because SL lifts Mr's inverted channel by VDD during program and
gives back part of the coupling that Cc loses while it is depleted. At 1.4 V (ss and sf) the window is therefore
narrower than at 1.95 V.

Each figure is printed by the bench, which holds every pulse length that the datasheet allows at a VPP to the levels
that the read benches start from (rows cell_erased_4v75 to cell_gate_5v25).

## Choices

- Cc/Ct gate area ratio 16.8 (Cc W 1.26 um, L 0.84 um against Ct at the minimum 0.42 um by 0.15 um).
- Mr at W 0.84 um. A wider Mr takes program coupling away from CG through its inverted gate: at W 1.0 um with SL at
  VSS in program the programmed level rose to +0.47 V (see the sense ratio failure note).
- A pulse table by VPP. The host writes with t_E = t_P = 400 ms anywhere from 4.75 to 5.25 V, which covers a 5 V rail
  of +-5 %. A host that holds VPP at 5.0 V or above may use 50 ms. The macro benches write at 5.0 V with 50 ms,
  the shorter pulse and so the narrower window at that VPP.
- CG stays at VSS in read, and no VRD generator is built. The erased level of about 0.99 V gives Mr several hundred nA
  at fs and 0 C and several uA at tt, while a programmed cell sinks picoamps, so the window does not need to be
  centred on Mr's threshold.
- The macro benches set the untouched rows by .ic at the worst levels over the corners and pulse choices: 0.990 V
  erased and 0.135 V programmed.

## Pulse length against VPP

At VPP 4.75 V, 50 ms pulses left the erased level at 0.75 V and the window at 0.50 V at tt, below what the reference
needs at fs. The erase and program currents fall steeply as the oxide voltage drops, so the erased level rises by
about 90 mV for each doubling of the pulse at 4.75 V (ss, 100 and 200 ms sweeps, scratch decks not kept). 400 ms is the
first round length that puts the erased level above 0.99 V at every corner. The same pulse at 5.25 V stays safe,
because an erase saturates: the crept level reaches 1.49 V with either pulse, and the readout gate stays under 4.8 V.

A programmed bit on a row that is not written gains up to 20 mV for each write of another row at 5.25 V with 400 ms
(disturb_programmed_mv_x525_long, from -1.1 V at every corner). This is program inhibit and erase inhibit acting on
the deepest programmed level that the long pulse leaves. It falls steeply as the level rises, so it stops well below
the 0.135 V that the reads assume: at the levels that 50 ms pulses leave it is under 0.5 mV a write.

The step cap of the bench is 200 us. A run at 20 us at ss gave every level within 0.3 mV for seven times the CPU time.

## Gate stress

Mr's gate sees FG less SL. In program SL sits at VDD, so the erased bits of the programmed row stay under 4.7 V at
VPP 5.25 V over the corners and both pulses (a bit crept over ten writes). The erase-inhibited rows have CG two thick
diode drops below VPP and SL at VSS, and a bit at 1.55 V, above the crept level of either pulse, reaches 4.78 V. The
whole macro is held to 5.5 V at VPP 5.25 V by the gate_stress bench, with every bit at 1.55 V, which also covers the
order of the CG and SL edges.

The tunnelling model carries a direct-tunnelling term below the barrier height as well as the Fowler-Nordheim law.
The term moves no figure of this note by more than 0.11 mV (cell_window at tt before and after). Retention and
disturb are estimated in the retention note.
