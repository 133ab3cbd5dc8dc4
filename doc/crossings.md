# Corner crossings

The five sign-off corners pair the slow process with the low supply and 0 C, the fast process with the high supply
and 70 C, and give sf and fs one pairing each. We run each block's shortest bench once more at the four crossings
that those corners leave out, with VPP at 5.0 V. The configuration is signoff/crossings/crossings.toml. CI does not
run it, and `make crossings` runs all of its rows, two simulations at a time.

| crossing | process | VDD (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_hot_high | ss | 1.95 | 70 | low |
| ff_cold_low | ff | 1.4 | 0 | high |
| fs_hot_low | fs | 1.4 | 70 | typical |
| sf_cold_high | sf | 1.95 | 0 | typical |

## Benches and rows

The configuration simulates the same cells as the macro's own. The column and the sense amplifier come from their
extracted layouts (capacitance only), and the drivers and the power hold from their schematics.

- The bit cell (cell_window) is held to the levels that the read benches take as fixed initial conditions (erased
  at 0.98 V or above, programmed at 0.135 V or below) and to the 5.5 V rating of Mr's gate.
- The row driver, column driver and power hold benches had no rows. Their rows are new and belong to this
  configuration alone. Each row gives its reason, and levels that should sit at VSS are bounded on both sides.
- The power hold also has its VPP current in standby (at most 10 nA), hold against VPP for runs away from VPP
  5.0 V, and the dip trip against the lowest VDD at which the drivers still hold their write levels (0.91 V).
- The column, the sense amplifier and the reference branch keep the rows of their own configurations
  (erased_read_current, decision_delay, ref_static). The crossing fixes the supply and the temperature, so the
  column row carries no sweep, and ref_static is taken at every crossing, not at ff alone.

Every row holds at tt. We checked this on a scratch copy of the configuration whose only corner is tt, not kept
(`signoff run /tmp/crossings_work/tt.toml --only spec -j 2 --out build/crossings_tt_run`, 68 of 68 rows met). Its
figures are the tt column of the tables below.

One bench measure was changed. In the row driver bench, t_erase_on waited for the unselected CG to reach a fixed
3.8 V. The erase-inhibit rail now sits two diode drops under VPP (3.19 V at tt), so that measure found nothing even at
tt and voided the run. It now waits for 90 % of the rail level that the bench measures. The power hold bench later
gained hold_vdd0_drop and hold_dip_drop (hold against VPP), and it now stops the run when a measure fails, because a
failed measure keeps its old value.

The window of row_inhibit_drop was set from a static coupling sweep of one bit cell at tt (plain ngspice on a
scratch deck, not kept). A crept erased bit at 1.48 V reaches 5.48 V on FG with CG at 4.6 V and TG at 5.25 V, and
the cell bench adds about 0.12 V to that during a pulse, so VPP less the inhibit level must stay above 0.8 V. A
programmed bit at -0.14 V keeps its tunnel oxide under 3 V with TG at 5.0 V once CG is above about 2.65 V, so the
drop must stay under 2.3 V. The first cut of this row used 1.5 V as its lower bound, taken from a gate-stress
figure that the current cell bench no longer gives (it gives 4.77 V at a 1.6 V drop and VPP 5.25 V). With that
bound, fs_hot_low would have been listed as a miss.

## Results

The figures are from `signoff sim`, one bench and one crossing at a time, with the command given above each table
(CROSSING is the column's name). `make crossings` repeated the whole set in one run and printed the same figures,
line for line. Of the 68 rows, 65 were met at every crossing and 3, all of the power hold, missed at one crossing
each. With the power hold mended the configuration has 72 rows, and one run met all 72 (`signoff run
signoff/crossings/crossings.toml --only spec -j 2 --out build/h2_crossings`). The 20 column driver rows first had no
figure at ff_cold_low and were met once the bench ran with Gear integration (below). The column figures are from the
layout of commit 5baadc6 (column.gds with SHA-256 beginning 8af45c4a67a1). The column driver's ff_cold_low column is
from the rerun under Gear integration.

### cell_window

`signoff sim signoff/crossings/crossings.toml cell_window --corner CROSSING --out build/crossings_CROSSING_cell_window`

| row | figure | unit | limit | tt | ss_hot_high | ff_cold_low | fs_hot_low | sf_cold_high |
|---|---|---|---|---|---|---|---|---|
| cell_erased_level | erased_low_x500 | V | ≥ 0.98 | 0.9948 | 0.9957 | 0.9932 | 0.9895 | 0.9974 |
| cell_programmed_level | programmed_high_x500 | V | ≤ 0.135 | -0.007941 | -0.1422 | 0.1203 | -0.04868 | 0.03071 |
| cell_gate_program | gate_program_x525 | V | ≤ 5.5 | 4.321 | 4.188 | 4.675 | 4.675 | 4.187 |
| cell_gate_inhibit | gate_erase_inhibit_x525 | V | ≤ 5.5 | 4.766 | 4.772 | 4.758 | 4.759 | 4.774 |

### row_driver_tb

`signoff sim signoff/crossings/crossings.toml row_driver_tb --corner CROSSING --out build/crossings_CROSSING_row_driver_tb`

| row | figure | unit | limit | tt | ss_hot_high | ff_cold_low | fs_hot_low | sf_cold_high |
|---|---|---|---|---|---|---|---|---|
| row_cg_power_up | cg3_powerup_max | V | -0.1 to 0.5 | 0.002254 | 0.002293 | 0.002156 | 0.002509 | 0.001991 |
| row_cg_erase_selected | cg3_erase | V | -0.1 to 0.1 | 2.5e-07 | 2.5e-07 | -8.1e-08 | 5.8e-06 | -1.5e-06 |
| row_inhibit_drop | vcgi_drop | V | 0.8 to 2.3 | 1.811 | 1.794 | 1.685 | 1.278 | 2.195 |
| row_erase_on | t_erase_on_ns | ns | ≤ 1000 | 663.1 | 785.5 | 642.7 | 834 | 690.3 |
| row_erase_off | t_erase_off_ns | ns | ≤ 1000 | 8.01 | 9.232 | 9.811 | 13.28 | 5.827 |
| row_cg_program | cg3_program | V | 4.9 to 5.1 | 5 | 5 | 5 | 5 | 5 |
| row_cg_program_other | cg5_program_max | V | -0.1 to 0.1 | 1.0e-07 | 2.3e-06 | 1.2e-05 | 2.3e-05 | 7.7e-08 |
| row_program_on | t_program_on_ns | ns | ≤ 1000 | 9.894 | 11.39 | 10.21 | 12.37 | 8.606 |
| row_program_off | t_program_off_ns | ns | ≤ 1000 | 9.215 | 10.57 | 10.11 | 14.29 | 7.745 |
| row_cg_read_high | cg3_read_max | V | -0.05 to 0.05 | 5.0e-07 | 8.0e-07 | 5.9e-07 | 5.0e-07 | 1.3e-06 |
| row_cg_read_low | cg3_read_min | V | -0.05 to 0.05 | -1.2e-06 | -1.7e-06 | -9.3e-07 | -2.1e-06 | -1.6e-06 |
| row_cg_vpp_off_high | cg3_vpp_off_max | V | -0.05 to 0.05 | 6.3e-07 | 9.3e-07 | 8.5e-07 | 7.4e-07 | 7.6e-07 |
| row_cg_vpp_off_low | cg3_vpp_off_min | V | -0.05 to 0.05 | -1.4e-06 | -1.9e-06 | -1.1e-06 | -2.0e-06 | -1.8e-06 |
| row_rwl_selected | rwl3_read | V | ≥ 1.35 | 1.805 | 1.957 | 1.411 | 1.405 | 1.954 |
| row_rwl_other | rwl5_read | V | -0.1 to 0.1 | 1.1e-05 | 1.4e-05 | 1.2e-05 | 1.6e-05 | 1.1e-05 |
| row_rwl_rise | t_rwl_rise_ns | ns | ≤ 10 | 0.7819 | 0.7937 | 1.364 | 1.31 | 0.6023 |
| row_rwl_vpp_off | rwl3_vpp_off | V | ≥ 1.35 | 1.805 | 1.957 | 1.411 | 1.405 | 1.954 |
| row_rwl_in_writes | rwl3_write_max | V | -0.1 to 0.1 | 1.3e-05 | 1.6e-05 | 3.3e-05 | 3.8e-05 | 3.3e-05 |
| row_standby_current | row_standby_na | nA | ≤ 100 | 0.8611 | 1.56 | 0.6135 | 2.362 | 1.138 |
| row_read_current | row_read_na | nA | ≤ 100 | 0.85 | 1.547 | 0.6076 | 2.365 | 1.128 |
| row_read_vpp_off_current | row_read_vpp_off_na | nA | ≤ 100 | 0.4807 | 0.8481 | 0.2915 | 1.924 | 0.6759 |

### column_driver_tb

`signoff sim signoff/crossings/crossings.toml column_driver_tb --corner CROSSING --out build/crossings_CROSSING_column_driver_tb`

| row | figure | unit | limit | tt | ss_hot_high | ff_cold_low | fs_hot_low | sf_cold_high |
|---|---|---|---|---|---|---|---|---|
| column_tg_power_up | tg0_powerup_max | V | -0.1 to 0.5 | 0.006421 | 0.006401 | 0.006024 | 0.006984 | 0.005556 |
| column_tg_erase | tg2_erase | V | 4.9 to 5.1 | 5 | 5 | 5 | 5 | 5 |
| column_erase_on | t_erase_on_ns | ns | ≤ 1000 | 15.27 | 17.21 | 14.36 | 17.54 | 14.6 |
| column_erase_off | t_erase_off_ns | ns | ≤ 1000 | 5.174 | 6.045 | 6.067 | 8.841 | 4.099 |
| column_vinh | vinh_over_vpp | - | 0.45 to 0.55 | 0.5001 | 0.5001 | 0.5001 | 0.5004 | 0.5 |
| column_tg_program_one | tg0_program_min | V | ≥ 2.25 | 2.5 | 2.5 | 2.501 | 2.502 | 2.5 |
| column_tg_program_zero | tg2_program_max | V | -0.1 to 0.1 | 2.0e-05 | 2.3e-05 | 1.8e-08 | 9.6e-06 | 6.9e-06 |
| column_din_change | tg_din_change_mv | mV | ≤ 10 | 0.027 | 1.0e-03 | 0 | 0.223 | 0.005 |
| column_program_on | t_program_on_ns | ns | ≤ 1000 | 449.1 | 537.2 | 373.2 | 345.7 | 669.6 |
| column_program_off | t_program_off_ns | ns | ≤ 1000 | 2.654 | 2.925 | 5.092 | 7.608 | 1.598 |
| column_tg_read | tg0_read_max | V | -0.05 to 0.05 | 1.6e-08 | 2.0e-08 | 1.4e-08 | 2.3e-08 | 1.3e-08 |
| column_tg_vpp_off | tg0_vpp_off_max | V | -0.05 to 0.05 | 6.6e-08 | 8.9e-08 | -2.1e-10 | 1.7e-07 | 4.4e-08 |
| column_select | csel5_read | V | ≥ 1.35 | 1.8 | 1.95 | 1.4 | 1.4 | 1.95 |
| column_select_other | csel10_read | V | -0.1 to 0.1 | 1.1e-08 | 3.7e-08 | 3.5e-09 | 1.7e-07 | 1.7e-08 |
| column_select_moved | csel10_after | V | ≥ 1.35 | 1.8 | 1.95 | 1.4 | 1.4 | 1.95 |
| column_select_released | csel5_after | V | -0.1 to 0.1 | 1.4e-04 | 0.001223 | 3.5e-09 | 0.001399 | -3.7e-08 |
| column_select_vpp_off | csel10_vpp_off | V | ≥ 1.35 | 1.8 | 1.95 | 1.4 | 1.4 | 1.95 |
| column_standby_current | column_standby_na | nA | ≤ 100 | 1.075 | 1.758 | 0.6639 | 3.225 | 1.492 |
| column_read_current | column_read_na | nA | ≤ 100 | 0.9504 | 1.821 | 0.631 | 3.147 | 1.337 |
| column_read_vpp_off_current | column_read_vpp_off_na | nA | ≤ 100 | 0.5642 | 1.096 | 0.2982 | 2.689 | 0.8716 |

### power_hold_tb

The crossing columns are from `signoff run signoff/crossings/crossings.toml --only spec -j 2 --out build/h2_crossings`
and the tt column from `signoff sim build/h2_cfg/five.toml power_hold_tb --corner tt --out build/h2_sweep_final/tt_5.0`
(a scratch copy of this configuration with the five sign-off corners, not committed), all with the mended block.

| row | figure | unit | limit | tt | ss_hot_high | ff_cold_low | fs_hot_low | sf_cold_high |
|---|---|---|---|---|---|---|---|---|
| hold_vdd_low | hold_vdd0 | V | 4.9 to 5.1 | 5 | 5 | 5 | 5 | 5 |
| hold_program_vdd_low | program_vdd0 | V | -0.1 to 0.1 | -1.6e-11 | 1.6e-12 | -1.8e-11 | -2.7e-13 | -1.1e-11 |
| hold_erase_vdd_low | erase_vdd0 | V | -0.1 to 0.1 | -3.3e-11 | 7.8e-12 | -3.7e-11 | -1.0e-15 | -2.4e-11 |
| hold_tracks_vpp | hold_lag_max | V | -0.1 to 0.5 | 0.001726 | 4.1e-04 | 0.001704 | 8.5e-04 | 0.005011 |
| hold_release | vdd_release | V | 0.8 to 1.3 | 1.13 | 1.121 | 1.134 | 1.152 | 1.102 |
| hold_erase_on_ramp | erase_before_good | V | -0.1 to 0.1 | 0.00468 | 0.005599 | 0.004551 | 0.03943 | 0.004848 |
| hold_released | hold_good | V | -0.1 to 0.1 | -1.5e-06 | 4.8e-06 | -1.2e-06 | -3.2e-06 | -1.1e-06 |
| hold_program | program_level | V | ≥ 1.35 | 1.8 | 1.95 | 1.4 | 1.4 | 1.95 |
| hold_erase | erase_level | V | ≥ 1.35 | 1.8 | 1.95 | 1.4 | 1.4 | 1.95 |
| hold_erase_in_program | erase_in_program | V | -0.1 to 0.1 | 1.1e-08 | 3.7e-08 | 3.5e-09 | 1.7e-07 | 1.7e-08 |
| hold_program_in_erase | program_in_erase | V | -0.1 to 0.1 | 6.2e-07 | 1.0e-07 | -2.8e-06 | -1.3e-06 | -3.7e-07 |
| hold_dip_trip | vdd_hold_set | V | 0.8 to 1.3 | 1.057 | 1.065 | 1.062 | 1.097 | 1.034 |
| hold_in_dip | hold_dip | V | 4.9 to 5.1 | 5 | 5 | 5 | 5 | 5 |
| hold_program_in_dip | program_dip | V | -0.1 to 0.1 | 6.5e-05 | 4.7e-05 | 2.6e-04 | 9.5e-05 | 4.6e-04 |
| hold_erase_in_dip | erase_dip | V | -0.1 to 0.1 | 6.4e-06 | 2.7e-05 | 3.3e-06 | 0.001246 | 6.2e-07 |
| hold_after_dip | hold_after_dip | V | -0.1 to 0.1 | -3.9e-06 | -3.6e-06 | 1.2e-06 | -1.2e-05 | 1.3e-06 |
| hold_vpp_off | hold_vpp_off | V | -0.1 to 0.1 | -0.00398 | -0.003395 | -0.004221 | -0.0076 | -1.9e-04 |
| hold_standby_current | static_standby_na | nA | ≤ 100 | 0.2397 | 0.5126 | 0.1682 | 0.4913 | 0.2907 |
| hold_read_current | static_read_na | nA | ≤ 100 | 0.2429 | 0.5233 | 0.1686 | 0.5332 | 0.2979 |
| hold_read_vpp_off_current | static_read_vpp_off_na | nA | ≤ 100 | 0.04215 | 0.08889 | 0.02176 | 0.227 | 0.06563 |
| hold_standby_vpp_current | ipp_standby_na | nA | ≤ 10 | 0.1977 | 0.4342 | 0.1439 | 0.3116 | 0.2313 |
| hold_vdd_low_drop | hold_vdd0_drop | V | -0.1 to 0.1 | 0 | 0 | 0 | 0 | 0 |
| hold_dip_drop | hold_dip_drop | V | -0.1 to 0.1 | 0 | -3.0e-06 | 0 | 0 | -3.0e-06 |
| hold_dip_before_driver_loss | vdd_hold_set | V | ≥ 0.91 | 1.057 | 1.065 | 1.062 | 1.097 | 1.034 |

The power hold bench also ran at the five sign-off corners and the four crossings at VPP 4.75, 5.0 and 5.25 V
(`signoff sim CONFIG power_hold_tb --corner C --at vpp=V --out build/h2_sweep_final/C_V`, CONFIG being the scratch
five-corner copy or this configuration). Every power hold row was met in all 27 runs, except that hold_vdd_low and
hold_in_dip, whose limits assume VPP 5.0 V, were replaced away from 5.0 V by hold_vdd_low_drop and hold_dip_drop.

| corner | release at VPP 4.75 / 5.0 / 5.25 V | dip trip at VPP 4.75 / 5.0 / 5.25 V | VPP standby at 5.25 V (nA) |
|---|---|---|---|
| tt | 1.080 / 1.130 / 1.184 | 0.989 / 1.057 / 1.125 | 0.30 |
| ss | 1.187 / 1.162 / 1.197 | 0.942 / 1.018 / 1.093 | 0.08 |
| ff | 1.068 / 1.121 / 1.180 | 1.027 / 1.092 / 1.157 | 2.35 |
| sf | 1.029 / 1.089 / 1.148 | 1.007 / 1.070 / 1.133 | 4.31 |
| fs | 1.082 / 1.155 / 1.229 | 0.922 / 1.016 / 1.096 | 0.07 |
| ss_hot_high | 1.063 / 1.121 / 1.175 | 1.000 / 1.065 / 1.130 | 0.64 |
| ff_cold_low | 1.082 / 1.134 / 1.187 | 0.992 / 1.062 / 1.131 | 0.22 |
| fs_hot_low | 1.096 / 1.152 / 1.208 | 1.030 / 1.097 / 1.163 | 0.50 |
| sf_cold_high | 1.058 / 1.102 / 1.155 | 0.962 / 1.034 / 1.103 | 0.35 |

### column_cell

`signoff sim signoff/crossings/crossings.toml column_cell --corner CROSSING --out build/crossings_CROSSING_column_cell`

| row | figure | unit | limit | tt | ss_hot_high | ff_cold_low | fs_hot_low | sf_cold_high |
|---|---|---|---|---|---|---|---|---|
| erased_read_current | ion_na | nA | ≥ 300 | 5002 | 3801 | 6108 | 1512 | 11175 |

### sense_amp_alone

`signoff sim signoff/crossings/crossings.toml sense_amp_alone --corner CROSSING --out build/crossings_CROSSING_sense_amp_alone`

| row | figure | unit | limit | tt | ss_hot_high | ff_cold_low | fs_hot_low | sf_cold_high |
|---|---|---|---|---|---|---|---|---|
| decision_delay | access_ns | ns | ≤ 150 | 19.2 | 25.18 | 18.82 | 48.52 | 10.43 |

### ref_static

`signoff sim signoff/crossings/crossings.toml ref_static --corner CROSSING --out build/crossings_CROSSING_ref_static`

| row | figure | unit | limit | tt | ss_hot_high | ff_cold_low | fs_hot_low | sf_cold_high |
|---|---|---|---|---|---|---|---|---|
| ref_static | iref_na | nA | ≤ 10 | -0.1409 | -0.1814 | -0.1397 | 4.207 | -0.1121 |

## Failures

### Column driver at ff_cold_low: run void, then mended

In the first run, in program the TG of both data-1 columns that the bench saves (0 and 15) stayed at VSS, so the two
program edge measures found nothing. A probe of column 0 showed its data latch flipping to 0 as program rose, within
one 1.7 ns step of the bench's trapezoidal integration (150.0030 to 150.0047 us) in which program went from 0 to
1.19 V. Edited copies of the deck held the latch under Gear integration at the same step, and under the trapezoidal
rule with a 5 ns step and a 50 ns limit. The bench now runs with Gear integration, and the rerun at this crossing
(`signoff sim signoff/crossings/crossings.toml column_driver_tb --corner ff_cold_low --out build/crossings_ffcl_cd`)
meets all 20 rows: a data-1 TG at 2.501 V in program with VINH at 0.5001 of VPP. The other columns of the
column driver table come from the runs before that change.

The same artefact then appeared in the whole-macro bench at sf, where every data latch flipped as program rose and
row 3 was programmed to all zeros (8 bit errors). There program follows SL, so no breakpoint marks its edge and one
long step crossed it. macro_rw now runs with Gear integration throughout, and the latch held in a rerun of that
case.

### Power hold: trip moved with sf and fs, mended

Before the mend, the power hold drew 7.42 uA from VPP at fs_hot_low in standby and in read (0.74 nA at tt), with hold
released at 1.281 V on the ramp, and at sf_cold_high a VDD dip set hold only at 0.63 V. The trip compared a string
of pMOS on VPP with a VDD-gated nMOS pull-down, so sf and fs moved it in opposite directions. The trip is now set by
a ladder of matched nMOS on VPP and an nMOS twin of one ladder element whose source is at VDD. At fs_hot_low the block
now draws 0.31 nA from VPP in standby and releases at 1.152 V, and at sf_cold_high a dip sets hold at 1.034 V. The
failure note 'Power hold VDD-good trip across the process crossings' gives the cause, the fix, the lowest VDD at
which the drivers keep their levels and the runs.

## Thin margins

These rows are met with little to spare:

- row_erase_on: the unselected CG reaches the inhibit level 643 to 834 ns after MODE (663 ns at tt), against 1
  us. It is the slowest edge of the drivers. CG does not overshoot the rail (its highest value in erase at
  fs_hot_low equals the settled level, 3.72 V).
- row_inhibit_drop: 1.28 V at fs_hot_low and 2.19 V at sf_cold_high, in a window of 0.8 to 2.3 V. The cell bench
  holds its inhibited CG at 1.6 V under VPP, so its gate-stress figure does not cover fs_hot_low. With the
  coupling of the sweep above, the 0.32 V higher CG puts that bit near 5.0 V at VPP 5.25 V (estimate).
- cell_programmed_level: 0.120 V at ff_cold_low, against 0.135 V.
- ref_static: 4.2 nA at fs_hot_low. The specification sets this row at ff only.

## Whole macro at VPP 5.25 V

macro_rw erases row 3, programs 0xC3A5, reads it back and reads the untouched row 9 with the sequencer co-simulated,
here at ss and fs with VPP raised to 5.25 V. The column and the sense amplifier are extracted. Both runs are from the
tree that the final CI sign-off run judged.

| figure | limit | ss, VPP 5.25 V | fs, VPP 5.25 V |
|---|---|---|---|
| bit errors | 0 | 0 | 0 |
| read access (ns) | at most 300 | 44.3 | 72.2 |
| highest Mr gate to source (V) | at most 5.5 | 4.38 | 4.09 |
| next row's FG move with A_ROW on it (mV) | at most 10 | 2.97 | 2.36 |
| co-simulation warnings | 0 | 0 | 0 |
| worst ReadSyn edge from its clock edge (ns) | at most 5 | 1.64 | 1.30 |

Commands: `signoff sim signoff/diet_sense.toml macro_rw --corner ss --at vpp=5.25 --out build/xmrw_ss` and the same
at fs (`--out build/xmrw_fs`).

## Not covered

The rows are taken at nominal devices, with no mismatch sample. VPP is 5.0 V in every block bench except the cell
bench, which also writes at 4.75 and 5.25 V, and the power hold bench, run once more at both ends (above). The sense
margin, read-word, read-current and power-up benches are not block benches and were not run at the crossings.

## CPU time

`make crossings` took 5.3 CPU minutes (311 s user and 7 s system) and 2 min 40 s on two cores. The row driver bench
takes the most, about 30 to 50 s a crossing on a shared machine. The run with the mended power hold
(build/h2_crossings) took 14.7 CPU minutes (874 s user and 11 s system) and 7 min 28 s on two cores, on a machine
shared with other runs. The power hold bench takes 2.9 to 3.6 CPU s a run.
