# Cell window and the choice of pulses and read level

The pulse lengths and the read level of CG come from the one-cell bench `benches/cell_window.sp`. It erases and
programs bit cells built from the kit's devices (real MOS C-V for Cc and Ct) with the Fowler-Nordheim model between FG and
TG, at VPP 4.75, 5.0 and 5.25 V, twice each so the levels are the converged ones. FG is read in standby (CG = TG = 0).

## Results

Run: `signoff sim signoff/diet_sense.toml cell_window --corner tt` (schematic), t_E = t_P = 50 ms unless noted.

| figure | 4.75 V | 5.0 V | 5.25 V |
|---|---|---|---|
| erased FG (V) | 0.750 | 0.988 | 1.228 |
| programmed FG (V) | 0.235 | -0.112 | -0.683 |
| window (V) | 0.515 | 1.100 | 1.910 |

At 5.0 V the window centre is 0.44 V above neutral. The same bench at 10 ms and 20 ms pulses gave windows of 0.51 V and
0.73 V at 5.0 V, and the other corners (ss, ff, sf, fs at 5.0 V, 50 ms) gave erased levels of 0.98 to 0.99 V and windows
of 1.04 to 1.21 V. The inhibit disturb at VINH = VPP/2 is 0.15 mV a program pulse, and four erases in a row raise the
erased level by 179 mV.

## Choices

- Cc/Ct gate area ratio 16.8 (Cc W 1.26 um, L 0.84 um against Ct at the minimum 0.42 um by 0.15 um).
- t_E = t_P = 50 ms. Shorter pulses leave an erased level too close to Mr's threshold at fs.
- CG stays at VSS in read, and no VRD generator is built. The erased level of about 0.99 V gives Mr a few hundred nA at fs
  and 0 C and several uA at tt, while a programmed cell at -0.11 V sinks picoamps. The reference current sits between
  them with a ratio of more than 3 on both sides, so the window does not need to be centred on Mr's threshold.
- The minimum VPP for a useful window is about 4.75 V, where the window shrinks to 0.52 V and the erased level to 0.75 V.
  That is below what the reference needs at fs, so the datasheet states VPP = 5.0 V as the minimum.

## Gate stress

The erase-inhibited rows have CG one thick-oxide diode drop below VPP, so their FG stays at 3.5 V (3.7 V at 5.25 V).
The erased bits of the programmed row are the worst case, with FG at 5.56 V at VPP = 5.0 V. Mr's source is therefore
lifted to VDD during writes (see the design-failure note on the readout gate).

The tunnelling model is Fowler-Nordheim alone. Direct tunnelling through the 4.23 nm oxide below about 3 V is not
modelled, so the disturb and retention figures are optimistic.
