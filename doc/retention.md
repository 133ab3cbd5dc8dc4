# Retention and disturb estimate

A bit holds its charge on a floating gate that touches three gate oxides: Ct (pfet_01v8, W 0.42 um, L 0.15 um,
4.23 nm), Cc (pfet_01v8, W 1.26 um, L 0.84 um, 4.23 nm) and Mr (nfet_g5v0d10v5, 0.42 um^2, 11.6 nm). In standby CG,
TG, SL, the word line and the bitline are at VSS, so the source, drain and well of Cc and Ct are at VSS and FG is the
only electrode that is not. We estimate how far the stored level moves by tunnelling alone, and read the decayed
levels on the whole macro.

## Tunnelling law

The bench model `fn_tunnel` now carries direct tunnelling next to Fowler-Nordheim. Below the barrier height the
electrons cross a trapezoidal barrier, and the Fowler-Nordheim exponent B/E becomes B (1 - (1 - V/phib)^1.5) / E,
the exponent of the analytical model in Lee and Hu, "Modeling CMOS tunneling currents through ultrathin gate oxide
due to conduction- and valence-band electron and hole tunneling" (section II). The prefactor stays A E^2, and A, B
and phib = 3.2 eV are the Fowler-Nordheim constants of Lenzlinger and Snow (section IV), so no constant was added.
Lee and Hu's empirical correction function is taken as one.

- At and above 3.2 V the law is the old one, so J and dJ/dV are continuous where the regimes meet.
- At zero bias J goes to zero as V^2, so the current is odd in V and has a continuous slope through zero.
- At 1 V the law gives 6e-14 A/cm^2 through 4.23 nm.

The model is still placed between FG and TG only, so the circuits see the new term in Ct alone. The estimate below
adds Cc and Mr in its own arithmetic.

The known-answer tests (`python3 -m pytest -q tests/test_fn_tunnel.py`, 11 passed) compare the compiled model with
the same law evaluated in Python over a -4.5 to 4.5 V sweep (largest relative error 8e-6), with an integrated erase
pulse, and with an integrated hold at 2.5 V where Fowler-Nordheim alone would move FG 80 times less. Further cases
show that a doubled area, a swapped sign and a missing direct term are caught.

## Write figures with the new term

`signoff sim signoff/diet_sense.toml cell_window --corner tt`, before and after the change:

| figure at tt | VPP 4.75 V | VPP 5.0 V | VPP 5.25 V |
|---|---|---|---|
| lowest erased level, change (mV) | -0.003 | -0.024 | 0.000 |
| highest programmed level, change (mV) | 0.000 | -0.001 | -0.002 |
| window, change (mV) | -0.003 | -0.030 | 0.000 |
| erased level crept over ten writes, change (mV) | -0.090 | -0.110 | 0.000 |

The write figures of the datasheet stand. Two runs each took 21.9 and 26.5 s of CPU before the change and 24.5 and
24.2 s after it, so the cost of the term is within the spread between runs.

## Oxide voltage from the kit's gate charge

The FG level does not stand across the gate oxides alone. Part of it falls across the well surface under each
capacitor (flat band and surface potential), and the gate overlap of the source and drain extensions sees FG against
the diffusion. Each oxide's voltage is therefore taken from the kit's own charge: the gate charge over an oxide area,
divided by the oxide capacitance of that area (Cox times the area, Cox from the model's toxe and epsrox).

pfet_01v8 is a BSIM4 (version 4.5) model, and ngspice reports its charges per instance. Its qg is the intrinsic
(channel) charge alone. For Cc at 0.99 V (tt, 27 C, source, drain and well at VSS) qg + qb + qd + qs is zero with qd
and qs at 3e-22 C, where each side's overlap charge would be about 8e-17 C, and the AC capacitance (8.603 fF) equals
cgg plus cgso plus cgdo. The overlap and fringe charge is therefore integrated from the instance's cgso and cgdo,
which BSIM4 builds from three model terms (CGSO, CGSL and CF). Each part is placed over its own area:

| part of the gate charge | charge at FG level V | oxide area | oxide voltage |
|---|---|---|---|
| channel | -qg (ngspice gives a pMOS charge the opposite sign) | drawn W L | charge / (Cox W L) |
| overlap of the heavily doped extension | 2 CGSO W V | 2 CGSO W / Cox | V, FG against the diffusion |
| overlap of the lightly doped extension | integral of cgso + cgdo - 2 (CGSO + CF) W from 0 V | 2 CGSL W / Cox | charge / (2 CGSL W) |
| outer fringe | 2 CF W V | none | runs through the spacer, not the gate oxide |

The lightly doped overlap depletes as FG rises above the extension, so its oxide sees less than the FG level. The
script stops if a device's cgso leaves the range from (CGSO + CF) W to (CGSO + CF + CGSL) W at any level, because
the split would then not match the model. Mr's thick oxide keeps the FG level against its channel.

At the erased level (0.990 V, tt, 27 C) the kit's charge puts 0.644 V on Cc's channel oxide and -0.020 V on Ct's. The
short Ct device behaves very differently from Cc because BSIM4's charge model sets the flat band of each size from
its own threshold, and at L 0.15 um the intrinsic charge crosses zero near +1.0 V, against +0.26 V for Cc. Ct's
channel therefore carries almost no field at the erased level, and Ct leaks through its overlaps. A plain ngspice
sweep of W 0.42 um devices at L 0.15, 0.17, 0.30 and 0.84 um (tt, 27 C, not kept as a bench) moved that zero from
about 1.0 V to about 0.3 V, so subtracting two lengths would not isolate the overlap here. The intrinsic charge
depends on the length itself.

At the erased level, tt, 27 C, the current splits as follows: Cc's channel 82 %, Cc's overlap 13 %, Ct's overlap
4.4 %, the two lightly doped overlaps 0.15 % together, and Ct's channel and Mr nothing measurable. Taking the FG level
as each oxide's voltage, as the first estimate did, gave nine times this current.

## Method

`make retention` runs `python3 benches/retention.py` on the schematic cell at all five corners (49 and 60 CPU seconds
in two runs).

1. For each corner, benches/retention.sp holds FG of one bit cell in standby with a source and steps it from -0.5 to
   1.3 V in 25 mV steps at 0, 27 and 70 C. At each level it gives the total FG capacitance from the AC current, and
   qg, cgso and cgdo of Cc and Ct at their drawn sizes. showmod gives CGSO, CGSL, CF, DWC, toxe and epsrox.
2. The parts in the table above give each oxide's voltage against the FG level, and the tunnelling law gives each
   part's current. Mr is added at the FG level.
3. dFG/dt = -I(FG)/C_total(FG) has no explicit time, so the time to each level is the integral of C/I over FG. It is
   summed in 0.05 mV steps from the erased level (0.990 V, the lowest the write leaves) and the programmed level
   (0.135 V, the highest), in the direction the current drives FG, and stops where the current changes sign.
4. One '1' bit of the programmed row goes through one 50 ms program pulse as the macro drives it, at tt, 27 C, with
   the compiled model, from the erased level and from the level crept over ten writes.

`--threshold V` (repeatable) prints the days the erased level takes to reach V, and `--corner` limits the run to some
corners. tests/test_retention.py checks the split, the integration and the parsing against known answers, and the
measurement of the read bench below on synthetic waveforms (`python3 -m pytest -q tests/test_retention.py`, 21
passed).

## Results

`make retention`, schematic cell:

| corner | temperature | erased, 1 month (V) | 1 year (V) | 10 years (V) | programmed, 1 month (V) | 1 year (V) | 10 years (V) |
|---|---|---|---|---|---|---|---|
| tt | 0 C | 0.969 | 0.836 | 0.575 | 0.135 | 0.139 | 0.172 |
| tt | 27 C | 0.973 | 0.859 | 0.611 | 0.136 | 0.141 | 0.183 |
| tt | 70 C | 0.978 | 0.890 | 0.661 | 0.136 | 0.143 | 0.205 |
| ss | 0 C | 0.967 | 0.828 | 0.564 | 0.135 | 0.137 | 0.150 |
| ss | 27 C | 0.972 | 0.853 | 0.600 | 0.135 | 0.137 | 0.157 |
| ss | 70 C | 0.978 | 0.886 | 0.652 | 0.135 | 0.139 | 0.170 |
| ff | 0 C | 0.970 | 0.843 | 0.588 | 0.136 | 0.143 | 0.204 |
| ff | 27 C | 0.974 | 0.865 | 0.622 | 0.136 | 0.146 | 0.222 |
| ff | 70 C | 0.979 | 0.894 | 0.671 | 0.136 | 0.151 | 0.255 |
| sf | 0 C | 0.962 | 0.805 | 0.533 | 0.135 | 0.137 | 0.152 |
| sf | 27 C | 0.968 | 0.832 | 0.570 | 0.135 | 0.138 | 0.160 |
| sf | 70 C | 0.975 | 0.869 | 0.625 | 0.135 | 0.139 | 0.174 |
| fs | 0 C | 0.974 | 0.862 | 0.616 | 0.136 | 0.143 | 0.202 |
| fs | 27 C | 0.977 | 0.882 | 0.648 | 0.136 | 0.145 | 0.218 |
| fs | 70 C | 0.981 | 0.907 | 0.693 | 0.136 | 0.150 | 0.249 |

- The erased level falls fastest at sf and at 0 C. Within a corner a cold die leaks faster, because the kit's
  accumulation charge at a given FG level is larger when cold (Cc's channel oxide at 0.990 V, tt: 0.687 V at 0 C,
  0.644 V at 27 C, 0.575 V at 70 C). The law itself has no temperature term.
- The programmed level rises. At 0.135 V Ct's channel holds charge of the other sign (-0.469 V on its oxide, tt,
  27 C), so electrons leave FG through it. The highest programmed level after ten years is 0.255 V (ff, 70 C).
- Taking the FG level as each oxide's voltage, the first estimate lost the erased level to 0.589 V in one year at tt,
  27 C. The kit's charge gives 0.859 V.

The ten-year levels at 70 C are those a differential read of two cells must tell apart. The script prints them as
follows:

```
erased_10y_70c_tt = 0.6609
erased_10y_70c_ss = 0.6519
erased_10y_70c_ff = 0.6708
erased_10y_70c_sf = 0.6250
erased_10y_70c_fs = 0.6932
programmed_10y_70c_tt = 0.2053
programmed_10y_70c_ss = 0.1696
programmed_10y_70c_ff = 0.2548
programmed_10y_70c_sf = 0.1742
programmed_10y_70c_fs = 0.2487
```

## Reads at decayed levels

benches/decayed_read.sp reads the whole macro as the macro benches include it: the extracted column and sense
amplifier, the drivers and the power hold as schematics, the sequencer's RTL by co-simulation through kit buffers,
the host signals through 1 kohm with 2 ns edges, and DOUT into a kit inverter and 10 fF. Nothing is written. Every FG
is set by .ic in standby, with CG, TG and SL at 0 and the supplies off, and VDD and then VPP ramp up as in
read_current.

- Row 5 holds the programmed level after ten years (0.255 V) in its even columns and eight erased levels in its odd
  columns (0.99, 0.96, 0.93, 0.90, 0.86, 0.81, 0.70 and 0.53 V), so every '1' follows a '0' (see the note on slow
  '1' reads after a run of '0' reads). Every other row holds 0.990 V, which gives the largest leakage of deselected
  cells.
- The row is read from column 0 to 15 at 640 kb/s. The sequencer starts the first frame at the ninth rising clock
  edge after read entry, and ReadSyn rises at the tenth.
- A bit passes when DOUT holds it one clock after ReadSyn falls and, where DOUT held the other value before, crosses
  VDD/2 within 300 ns of ReadSyn's rise at VDD/2. A missing ReadSyn edge, DOUT sample or DOUT crossing counts as a
  failed bit, and every measured value is cleared before its measure.
- The deck prints each level's result and access, and erased_read_limit_v, the lowest ladder level at and above
  which every '1' passed.

`make decayed_reads` runs `sh benches/decayed_read.sh build/decayed_reads`, which runs the bench through `signoff sim`
at fs and sf, 1.4 and 1.95 V, 0 and 70 C, two runs at a time, and writes summary.txt. The eight runs took 317 to 415
CPU seconds each (50 CPU minutes, about half an hour on two cores shared with other work). Access of each '1' (ns):

| erased level | fs, 1.95 V, 0 C | fs, 1.4 V, 0 C | fs, 1.95 V, 70 C | fs, 1.4 V, 70 C | sf, 1.4 V, 70 C | sf, 1.95 V, 70 C | sf, 1.4 V, 0 C | sf, 1.95 V, 0 C |
|---|---|---|---|---|---|---|---|---|
| 0.99 V | 70.1 | 88.7 | 30.0 | 37.6 | 16.3 | 9.1 | 19.9 | 9.5 |
| 0.96 V | 117.1 | 128.1 | 41.4 | 48.3 | 16.6 | 9.7 | 19.5 | 10.4 |
| 0.93 V | 212.7 | 224.8 | 55.0 | 61.8 | 17.3 | 9.7 | 22.0 | 11.6 |
| 0.90 V | reads '0' | 381.3 | 81.7 | 87.4 | 17.9 | 11.4 | 23.4 | 13.1 |
| 0.86 V | reads '0' | reads '0' | 146.3 | 133.8 | 19.7 | 12.8 | 26.8 | 16.3 |
| 0.81 V | reads '0' | reads '0' | 325.0 | 282.9 | 22.6 | 16.3 | 35.2 | 23.5 |
| 0.70 V | reads '0' | reads '0' | reads '0' | reads '0' | 42.4 | 34.6 | 110.8 | 85.2 |
| 0.53 V | reads '0' | reads '0' | reads '0' | reads '0' | 277.3 | 305.7 | reads '0' | reads '0' |
| limit (V) | 0.93 | 0.93 | 0.86 | 0.81 | 0.53 or lower | 0.70 | 0.70 | 0.70 |

An access above 300 ns is a '1' that reached DOUT before ReadSyn fell, but too late. Every '0' read right within
300 ns in every run, no ReadSyn edge was missing, and the co-simulation printed no warning. The '0' cells' FG rose by
14 to 35 mV over the reads at every condition but sf at 70 C (under 1 mV there) and did not come back within the
run. No tunnelling acts at that level, so this is coupling into FG while the row is read, and the '0' bits were read
at up to 0.29 V.

Two further runs at fs, 0 C refine the limit there. They are the decks of the fs, 0 C runs above with the ladder line
changed to 0.935 to 0.90 V in 5 mV steps, run in plain ngspice in their own folders:

| erased level | fs, 1.95 V, 0 C (ns) | fs, 1.4 V, 0 C (ns) |
|---|---|---|
| 0.935 V | 183.1 | 199.3 |
| 0.930 V | 212.7 | 224.6 |
| 0.925 V | 236.9 | 238.3 |
| 0.920 V | 258.9 | 270.3 |
| 0.915 V | 287.1 | 282.3 |
| 0.910 V | 319.5 | 311.5 |
| 0.905 V | 356.1 | 335.2 |
| 0.900 V | reads '0' | 380.1 |
| limit (V) | 0.915 | 0.915 |

They took 336 and 365 CPU seconds. At 0.93 V they repeat the access of the set to 0.01 ns at 1.95 V and to 0.2 ns
at 1.4 V.

A deck with passes=2 reads the row back from column 15 to 0 after the first pass. Run once at fs, 1.95 V, 0 C in the
same way (572 CPU seconds), it read 0.99, 0.96 and 0.93 V in 69.95, 117.22 and 212.69 ns in the reverse order, within
0.2 ns of the forward order, and 0.90 V and below as '0' in both. A second pass nearly doubles the cost, so the set
reads one order.

## When the single-ended read fails

The read and the decay are paired at the same corner and temperature. The levels at fs, 0 C come from the 5 mV
ladder, the others from the set's ladder:

| condition | read passes at | read fails at | erased level reaches the first (days) | the second (days) |
|---|---|---|---|---|
| fs, 1.95 V, 0 C | 0.915 V | 0.910 V (319 ns) | 174 | 189 |
| fs, 1.4 V, 0 C | 0.915 V | 0.910 V (311 ns) | 174 | 189 |
| fs, 1.95 V, 70 C | 0.86 V | 0.81 V (325 ns) | 698 | 1207 |
| fs, 1.4 V, 70 C | 0.81 V | 0.70 V (reads '0') | 1207 | 3429 |
| sf, 1.95 V, 0 C | 0.70 V | 0.53 V (reads '0') | 922 | 3746 |
| sf, 1.4 V, 0 C | 0.70 V | 0.53 V (reads '0') | 922 | 3746 |
| sf, 1.95 V, 70 C | 0.70 V | 0.53 V (306 ns) | 1907 | 8677 |
| sf, 1.4 V, 70 C | 0.53 V | not reached by the ladder | 8677 | |

The single-ended read first fails at fs, 0 C, at both supply ends. There a '1' at 0.910 V takes more than 300 ns,
and the estimate takes the erased level from 0.990 V to 0.915 V in 174 days and to 0.910 V in 189 days, about six
months. A die stored at 27 C and read at 0 C keeps the level longer (fs, 27 C: 223 and 243 days). At fs and 70 C
the read lasts about two years at 1.95 V and more than three at 1.4 V. At sf the ten-year level (0.625 V at 70 C)
still reads at 1.4 V. These are estimates, with the limits listed below.

The specification fixes Cc and Ct as pfet_01v8, and the differential two-cell bit that it names as later work is the
remedy, so no mend is built into the single-ended mode.

## Read disturb and program inhibit

A read lifts the word line and the bitline but leaves CG and TG at VSS, so Cc and Ct see exactly what they see in
standby, and a read disturbs no more than standby leaks. Mr's thick oxide is the only one whose bias changes, and
even at a bound of 3.25 V across it the law gives 2e-41 A.

Program inhibit, per 50 ms pulse at tt, 27 C (`make retention`):

| start level | VPP 5.0 V | VPP 5.25 V |
|---|---|---|
| erased, 0.990 V | -0.026 mV | -0.048 mV |
| crept over ten writes, 1.281 V | -0.48 mV | -1.17 mV |

Run with the Fowler-Nordheim model alone, the same bits moved by -0.003 and -0.016 mV from the erased level and by the
same figures from the crept level, so direct tunnelling adds at most 0.03 mV per pulse.

## What the estimate leaves out

- Trap-assisted tunnelling and stress-induced leakage after program and erase cycling. Both add current at low
  fields, where the erased level spends its life, so the real loss will be larger.
- Charge detrapping from the oxide after cycling.
- The temperature dependence of the barrier height and of the supply of electrons, so a hot die decays more slowly
  here only through the kit's charge.
- Lee and Hu's empirical correction function, taken as one.
- The work-function difference between the gate and the source and drain extensions. The kit's overlap charge is zero
  at zero bias, so the overlap oxide sees the FG level.
- The kit's charge model for the short Ct device, whose flat band follows its threshold. It has not been compared
  with a measured C-V here.
- The drawn W L as the channel's area. BSIM4's effective length for charge is 6 nm longer (DLC -3 nm).
- Junction and channel leakage of Mr and Ms onto FG-coupled nodes, and any gate leakage of Mr and Cc beyond the law.
- Mismatch of the oxide thickness. A 0.2 nm thinner oxide passes about ten times more current.
- The coupling into a '0' cell's FG during a read, which the read bench shows but the estimate does not add.


## Silicon on this kit

The open-source SKY130 floating-gate cell in "Open-source floating-gate cell for analogue synapses" (Electronics
Letters, 2024) reports a first retention measurement of a pFET floating gate. Only its abstract was available to us,
so no figure of it is compared here, and the oxide it stores charge behind is not known from the abstract.
