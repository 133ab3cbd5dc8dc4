# Macro model

The macro model (model/diet_sense_model.sv) is a real-number SystemVerilog model of diet-sense for Icarus Verilog 13
(`iverilog -g2012`). It contains the real read sequencer, rtl/read_sequencer.sv, as instance `sequencer`, so DOUT and
READY follow the RTL's own frame. Every cell keeps its floating-gate level in `real fg [0:255]`, indexed
row × 16 + column. The level is FG in standby, with CG, TG, SL and the readout drain at VSS. A testbench may set
`dut.fg[i]` directly, and model_match does. Cells start neutral (0 V) and DOUT powers up at 0.

| port | direction | function |
|---|---|---|
| clk, rst_n | in | sequencer clock and active-low reset |
| mode[1:0] | in | 00 standby, 01 read, 10 erase, 11 program |
| a_row[3:0], a_col[3:0] | in | word and bit address |
| din[15:0] | in | write word, captured on entry to program |
| dout, ready | out | serial data and the sequencer's READY |

Parameters are plusargs read at time 0 with `$value$plusargs` and `%f`. A plusarg that is absent leaves the default.

## Read

At ReadSyn's rise (the sequencer's `readsyn`) the model takes the cell on A_ROW and on the sequencer's `col`:

- Ut = k (temp + 273.15) / q, and Ion(fg) = ion_is · [ln(1 + exp((fg − ion_vt) / (2 · ion_n · Ut)))]².
- net = Ion(fg) + 15 · leak − iref.
- If DOUT is 1, it falls t_zero after the rise.
- If net > 0, DOUT rises at t1 = c_sbl · (v_pre − v_trip) / net + t_decision after the rise. A '1' after a '1' therefore
  shows a short low pulse, as on the transistors. When t1 comes before t_zero, the fall and the rise both happen at
  t_zero.
- At ReadSyn's fall DOUT holds and anything still scheduled is cancelled, so a bit whose t1 is later than the fall,
  or whose net is not positive, reads 0.

| plusarg | default | unit | meaning |
|---|---|---|---|
| vdd | 1.8 | V | supply, tt |
| temp | 27 | C | temperature, tt |
| ion_is_na | 392.427 | nA | cell current scale |
| ion_vt_v | 0.7220 | V | cell threshold, referred to the stored level |
| ion_n | 1.350 | | slope factor |
| iref_na | 34.0931 | nA | reference current |
| leak_pa | 2.50554 | pA | leakage of one deselected cell in its worse stored state |
| c_sbl_ff | 63.3856 | fF | effective sense-bitline capacitance |
| v_pre_v | 1.34512 | V | SBL after precharge |
| v_trip_v | 0.689 | V | trip of the decision inverter |
| t_decision_ns | 1.92056 | ns | SBL at the trip to DOUT at VDD/2 |
| t_zero_ns | 0.24 | ns | ReadSyn's rise to DOUT's fall when DOUT was 1 |

The read defaults come from a plain ngspice run of benches/model_match_blocks.sp at tt (1.8 V, 27 C) with the
schematic column and sense amplifier and the kit's buf_2, inv_1 and nor2_1, fitted by `python3 benches/model_match.py
fit blocks.log --temp 27`. model_match replaces them with its own characterisation of the drawn blocks at each
corner. With the defaults an erased cell at 0.990 V resolves 9.1 ns after ReadSyn's rise. With model_match's
parameters from the extracted blocks at tt it resolves in 17.1 ns.

### Read path of the characterisation

The blocks bench and read_word, against which model_match compares the model, read through the macro's read path,
so the comparison holds for the macro and not for a bench of its own:

- the extracted column and sense amplifier,
- the fifteen unselected columns as what they put on SBL and SL: their off select pairs (one kit device pair at
  m=15) and fifteen times each extracted capacitor of the column's sbl, RBL and SL,
- the macro's wire estimates, 10 fF on SBL and 300 fF on SL, and DOUT loaded by a kit inv_1 and 10 fF,
- precharge, ReadSyn and RWL_EN with the sequencer's 200 ps bridge edges, each through a kit buf_2,
- a kit nor2_1 per word line on RWL_EN inverted once and the row decode, which puts RWL four gates after the
  sequencer's edge as the row driver does, with 33 fF for the other columns' cells on the line,
- Gear integration at trtol 3.

model_match stops if the unselected columns in either deck differ from fifteen times the extracted column by more
than 1 %. Against copies of read_word with the fifteen columns as full extracted instances, at reltol 1e-4, the
reduced deck read 0.4 % faster at tt and 0.3 % faster at fs.

read_word reads the sixteen bits of column 0 (0xA5C3, erased bits at 0.990 V) row by row. Against macro_rw in the
clean-clone CI of 12caee5 (`signoff sim signoff/diet_sense.toml model_match --corner CORNER` for read_word):

| corner | macro_rw (ns) | read_word (ns) | difference |
|---|---|---|---|
| tt, 1.8 V, 27 C | 17.3 | 17.47 | +1.0 % |
| ss, 1.4 V, 0 C | 47.5 | 48.34 | +1.8 % |
| ff, 1.95 V, 70 C | 10.1 | 10.20 | +1.0 % |
| sf, 1.4 V, 70 C | 16.8 | 16.96 | +1.0 % |
| fs, 1.95 V, 0 C | 84.6 | 77.77 | -8.1 % |

The two agree within 2 % at four corners. At fs they do not agree within 5 %. A macro_rw run at fs on the working tree
(`signoff sim signoff/diet_sense.toml macro_rw --corner fs`, 84.44 ns) left the erased bits that it writes in row 3 at
0.9794 V, 10.6 mV under read_word's. At fs that costs about 14 ns of access in read_word. A copy of read_word with its
erased bits at 0.9794 V (plain ngspice at fs, not kept) read 92.11 ns, 9 % above macro_rw. Reading one row across
sixteen full columns, as macro_rw does, was 3 to 5 % faster at fs than reading one column row by row (note "Model
compared with read_word instead of the macro"). The rest of the difference was not traced.

## Write

Erase and program act for as long as MODE holds the write code, with or without the clock. Every cell of the array
is written under the levels that the drivers and the power hold put on it. We read them from the circuits:

| mode | cell | CG | TG | SL |
|---|---|---|---|---|
| erase | selected row | VSS | VPP | VSS |
| erase | other rows | VPP less two diode drops (VCGI), taken as VPP − 1.6 V | VPP | VSS |
| program | selected row, '0' | VPP | VSS | VDD |
| program | selected row, '1' | VPP | VINH = VPP/2 | VDD |
| program | other rows | VSS | VSS or VINH, by column | VDD |

- The row driver raises CG where "selected XOR erase" is true. CG high is the VCGI rail, which sits two diode-connected
  thick pMOS below VPP in erase, with a bleed in erase alone, and is switched to VPP in program. The other rows'
  CG is therefore near VPP − 1.6 V in erase and at VSS in program.
- The column driver raises TG where "erase OR (program AND bit)" is true, from a rail that is switched to VPP in erase
  and taken from the middle of a four-diode string (VPP/2) in program. The bit is DIN latched as program rises.
- The power hold lifts SL to VDD in program, before any CG, and keeps it at VSS in erase.

The 1.6 V drop is the value the cell_window bench uses. The gate_stress bench prints the inhibited rows' CG
(cg_inhibit_v), and its runs at VPP 5.25 V gave 3.36 V at ss to 3.69 V at ff, a drop of 1.56 to 1.89 V. The
erase-inhibited cells tunnel nothing at either end of that range, so the choice does not move any figure below.

### Equations

Cc is a MOS capacitor, accumulated in erase and depleted or inverted in program, and Mr inverts near 0.7 V. A single
coupling ratio cannot hold the window, so the model works on the stored charge Q of each cell against a neutral
cell:

- Q(fg) = ∫ C_standby dfg from 0 to fg, with C_standby the total FG capacitance in standby.
- Under write bias b, FG = P_b(Q), the level that the cell takes when its terminals move from standby to that bias.
- dQ/dt = −I(P_b(Q) − V_TG), with I = area · A E² exp(−B · t_ox · c / |V|) and E = |V| / t_ox, the law of
  models/fn_tunnel.va with its constants (barrier 3.2 eV, m_ox/m0 0.42, area 0.063e-12 m², t_ox 4.23 nm). Above the
  barrier height c is 1 (Fowler-Nordheim), and below it c = 1 − (1 − |V| / 3.2 V)^1.5 (direct tunnelling).
- The new standby level is fg = Q⁻¹(Q) at the end of the pulse.

C_standby and the six P_b come from the model_cell bench as a map over the stored level, -1.5 to 2.5 V in steps of
0.0625 V. Q is integrated from C_standby by the trapezoid rule, and P_b is linear in Q between points. Levels outside
the map are extrapolated from its last segment, and the model prints a warning the first time that happens.

The model brings FG up to date when MODE or A_ROW changes, and every `write_update_us` during a pulse when that is
set. Each update is one span at constant bias. It integrates Q with fourth-order Runge-Kutta on a time grid that
grows geometrically over four decades, because the current falls fastest at the start of a pulse. The step count
starts at 32 and doubles until halving the step moves the level by less than `write_tolerance_mv` (0.25 mV). The
current only falls during a pulse, so the starting current bounds the move. A cell that cannot move by a tenth of the
tolerance is taken in one step, and one that cannot move by 1e-6 fC is left as it is. Without the one-step rule the
pattern record at 5.0 V took 2 min 10 s instead of 21 s and gave the same figures.

The map holds the VPP and VDD that it was made at, and the model stops with an error at its first write if `+vpp` or
`+vdd` differ from them by more than 1 mV.

| plusarg | default | meaning |
|---|---|---|
| vpp | 5.0 | VPP, V |
| tunnel_area_m2, tunnel_tox_m | 0.063e-12, 4.23e-9 | tunnel oxide |
| barrier_ev, mass_ratio | 3.2, 0.42 | barrier height and m_ox/m0 |
| direct_tunnelling | 1 | 0 leaves Fowler-Nordheim alone, with no current below 1e8 V/m |
| write_tolerance_mv | 0.25 | largest move between a step and its half |
| write_update_us | 0 | update period within a pulse, 0 for updates at MODE and A_ROW changes only |
| coupling_vpp, coupling_vdd | 5.0, 1.8 | VPP and VDD of the map |
| map_fg_low, map_fg_step, map_points | -1.5, 0.0625, 65 | the map's levels |
| map_c_standby_ff_K | | C_standby at point K, fF |
| map_erase_selected_K, map_erase_other_K | | FG in erase, selected row and other rows, V |
| map_program_zero_K, map_program_one_K | | FG in program, selected row, '0' and inhibited '1', V |
| map_program_other_zero_K, map_program_other_one_K | | FG in program, other rows, TG at VSS and at VINH, V |

The default map is generated into the model by `python3 model/cell_map.py defaults LOG` from the model_cell log at
tt, 1.8 V, 27 C and VPP 5.0 V. `python3 model/cell_map.py plusargs LOG` gives the same map as plusargs for another
corner or VPP.

## Coupling bench

benches/model_cell.sp holds one bit cell (circuits/bitcell.spice, the kit's devices, no tunnelling device) at each
write bias of the table above, and two more in standby. For each stored level it sets FG by .ic with every terminal
at VSS, moves the terminals to their write levels (SL first in program), and reads FG. A 10 aC charge put on the FG
of one standby cell gives C_standby. Each level is one run, stepped with `alterparam` and `reset`. The bench prints
the map as `cell_map` lines and, as figures, the map's VPP and VDD, the count of levels it did not hold
(`stored_level_errors`, 0 in every run), C_standby and the coupling ratio (FG step over VPP) at a neutral and at an
erased cell.

The write levels are read 26 us after the biases settle, and C_standby 29 us after the charge step. Near 0 V the
capacitance still creeps for tens of microseconds, because Mr's weak-inversion channel and its drain settle slowly.
In development runs of the bench, reading 5 us after the step (`t_read=6u`) gave a C_standby 1.0 % lower at 0 V and
a programmed level 1.7 mV lower after the ten writes below. Reading 99 us after it (`t_read=100u`, levels 0 to
0.375 V) raised C_standby at 0 V by a further 0.7 % and left it unchanged above 0.19 V.

The deck has no .lib line, because the sign-off command supplies models and corner. For the maps below we ran it as
a plain ngspice deck with a wrapper that adds the kit's library, VDD, VPP and the temperature, which `make
model_records` writes itself.

| figure at VPP 5.0 V (model_cell) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| C_standby, neutral cell (fF) | 4.30 | 4.52 | 4.10 | 4.30 | 4.25 |
| C_standby, cell at 1.0 V (fF) | 10.44 | 10.56 | 10.30 | 10.45 | 10.38 |
| erase coupling, neutral cell | 0.0809 | 0.0746 | 0.0893 | 0.0809 | 0.0829 |
| erase coupling, cell at 1.0 V | 0.0447 | 0.0441 | 0.0457 | 0.0444 | 0.0451 |
| program coupling, neutral cell | 0.754 | 0.739 | 0.766 | 0.743 | 0.761 |
| program coupling, cell at 1.0 V | 0.840 | 0.832 | 0.833 | 0.819 | 0.845 |

The erase coupling is small because TG couples through Ct alone while CG holds FG, so the erase field is nearly
all of VPP. C_standby more than doubles between 0 and 1.0 V as Cc leaves depletion and Mr inverts. At tt the
map's C_standby does not depend on VPP, and the coupling ratios move by under 2 % between 4.75 and 5.25 V.

## Agreement with cell_window

records_window writes one row ten times with the four data histories of the cell_window bench (t_E = t_P = 50 ms,
200 us of standby around each pulse), and takes the same figures. The cell_window figures are those of the cell
window note (schematic cell).

| figure at tt | VPP 4.75 V | VPP 5.0 V | VPP 5.25 V |
|---|---|---|---|
| lowest erased level, cell_window (V) | 0.754 | 0.995 | 1.234 |
| lowest erased level, model (V) | 0.754 | 0.995 | 1.234 |
| highest programmed level, cell_window (V) | 0.256 | −0.008 | −0.499 |
| highest programmed level, model (V) | 0.255 | −0.033 | −0.528 |
| window, cell_window (V) | 0.498 | 1.003 | 1.734 |
| window, model (V) | 0.499 | 1.027 | 1.762 |
| creep of a bit kept at '1' over ten writes, cell_window (mV) | 289 | 286 | 247 |
| creep of a bit kept at '1' over ten writes, model (mV) | 288.9 | 286.4 | 247.3 |

| figure at VPP 5.0 V | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| lowest erased level, cell_window (V) | 0.995 | 0.997 | 0.990 | 0.996 | 0.992 |
| lowest erased level, model (V) | 0.995 | 0.997 | 0.990 | 0.996 | 0.993 |
| highest programmed level, cell_window (V) | −0.008 | 0.135 | −0.171 | 0.090 | −0.069 |
| highest programmed level, model (V) | −0.033 | 0.113 | −0.170 | 0.089 | −0.117 |
| window, cell_window (V) | 1.003 | 0.862 | 1.161 | 0.907 | 1.062 |
| window, model (V) | 1.027 | 0.884 | 1.160 | 0.907 | 1.109 |
| creep over ten writes, cell_window (mV) | 286 | 285 | 289 | 287 | 287 |
| creep over ten writes, model (mV) | 286.4 | 285.3 | 288.5 | 286.4 | 287.1 |

The erased levels and the creep agree within 1 mV at every VPP and corner. The programmed level agrees within 1 mV
at ff, sf and at VPP 4.75 V, and the model's is lower at tt, ss and fs, by 22 to 48 mV at 5.0 V and by 29 mV at
tt, 5.25 V. The difference lies in how cell_window reads the level. After a program pulse CG falls before SL, so Mr
turns off while its drain is at VDD, and with Ms off the drain is left floating. cell_window reads FG 100 us later,
and the charged drain holds FG up through Mr's gate overlap. The drain empties through Mr's weak inversion and
through Ms's leakage, fast at 70 C or when the programmed level is as high as 0.25 V (VPP 4.75 V), slowly at 27 C
and 0 C with FG near 0 V, which is where the two differ. We checked this with one program pulse on one cell in a
plain ngspice run at tt (VPP 5.0 V, 50 ms, from 0.9948 V, with the tunnelling model as compiled before its direct
term, not kept as a bench). 90 us after the pulse FG was −6.4 mV with the drain at 0.42 V, and after a 10 us RWL
pulse that emptied the drain into a grounded RBL it was −32.7 mV. The model gives −32.6 mV for the same write
(records_window, from 0.9948 V). In a read, RWL connects the drain to the bitline, so the level that the read sees
is close to the model's.

The integration holds its tolerance. records_window at tt, 5.0 V with `write_tolerance_mv` at 0.025 instead of
0.25 gives the same levels to 0.1 mV. A map at half the level step (0.03125 V) moves the programmed level by
0.5 mV and the erased level by less than 0.1 mV.

## Records

`make model_records` runs model/records.sh, which makes the coupling maps with the model_cell bench (tt at VPP 4.75,
5.0 and 5.25 V, and ss, ff, sf and fs at 5.0 V), then runs the records, and writes every log and summary.txt to
build/model_records. It fails while any record prints a FAIL line. The figures below come from one such run
(`RECORDS_DIR=/tmp/helperB/records sh model/records.sh`, 7 min 25 s of CPU time on one core, about 5 min of it in
ngspice). No record failed. Reads use the default read parameters (tt).

### Array patterns

records_patterns writes all 16 rows with the datasheet pulses, then reads every bit through the sequencer, for five
patterns in turn on the same array. The checkerboard follows the all-'1' pattern, so its erased bits are erased a
second time and have crept.

| pattern | bit errors, 5.0 V | lowest erased level, 5.0 V (V) | highest programmed level, 5.0 V (V) | bit errors, 4.75 V | lowest erased level, 4.75 V (V) | highest programmed level, 4.75 V (V) |
|---|---|---|---|---|---|---|
| all '0' | 0 | | −0.0325 | 0 | | 0.2547 |
| all '1' | 0 | 0.9948 | | 0 | 0.7574 | |
| checkerboard | 0 | 1.0864 | −0.0325 | 0 | 0.8470 | 0.2550 |
| inverse checkerboard | 0 | 0.9948 | −0.0325 | 0 | 0.7574 | 0.2550 |
| walking '1' | 0 | 0.9948 | −0.0325 | 0 | 0.7574 | 0.2550 |

| largest disturb of a written row (mV) | all '0' | all '1' | checkerboard | inverse checkerboard | walking '1' |
|---|---|---|---|---|---|
| VPP 5.0 V | 0.063 | 0 | 0.071 | 0.071 | 0.064 |
| VPP 4.75 V | 0.0033 | 0 | 0.0033 | 0.0033 | 0.0033 |

Each VPP reads 1280 bits with no error. The disturb is the largest move of a written row while the other rows of
the pattern were written after it. It falls on programmed bits, which have about 2.5 V across the tunnel oxide while
another row erases, and it comes from the direct-tunnelling term. Erased bits do not move. At 4.75 V every bit still
reads correctly with the tt read parameters, which is not a margin at fs (see the cell window note).

### Erase and program cycling

records_cycling erases and programs row 7 twenty times with the datasheet pulses, and reads it back after every
cycle. Four bits are kept at '1', four at '0', and eight take '0' and '1' in turn. The gate figures are Mr's
gate-to-source voltage of the most crept bit, under the erase-inhibit bias of another row's erase (SL at VSS) and as
an inhibited bit of its own row's program (SL at VDD).

| figure at tt | VPP 4.75 V | VPP 5.0 V | VPP 5.25 V |
|---|---|---|---|
| erased level after the first cycle (V) | 0.7537 | 0.9948 | 1.2342 |
| erased level after 10 cycles (V) | 1.0427 | 1.2812 | 1.4815 |
| erased level after 20 cycles (V) | 1.1212 | 1.3537 | 1.5013 |
| creep over 20 cycles (mV) | 367.4 | 358.9 | 267.1 |
| erased level of a bit programmed in the cycle before (V) | 0.7574 | 0.9948 | 1.2341 |
| programmed level, every cycle (V) | 0.2547 | −0.0326 | −0.5282 |
| Mr's gate under erase inhibit, most crept bit (V) | 3.886 | 4.345 | 4.715 |
| Mr's gate as an inhibited bit in program, most crept bit (V) | 3.513 | 3.967 | 4.331 |
| read errors over 20 cycles | 0 | 0 | 0 |

The creep slows with every cycle and has not stopped after 20 at 4.75 and 5.0 V. At 5.25 V it levels off near
1.50 V, where a crept bit has 3.5 V across its tunnel oxide as an inhibited bit in program. There it loses 11 mV in
each program pulse and the next erase gives back 14 mV (a single pulse of each on the 5.25 V map). Mr's gate stays
under its 5.5 V rating.

### Pulse lengths

records_pulse finds by bisection the erase pulse that takes a bit from −0.033 V to 0.95 V, and the program pulse that
takes a bit from 0.995 V to 0.10 V. Both starting levels are those of the datasheet write at tt, 5.0 V.

| figure at tt | VPP 4.75 V | VPP 5.0 V | VPP 5.25 V |
|---|---|---|---|
| t_E to 0.95 V (ms) | 229.8 | 36.06 | 7.005 |
| t_P to 0.10 V (ms) | 129.3 | 29.57 | 7.692 |
| erased level after 50 ms (V) | 0.7535 | 0.9948 | 1.2349 |
| programmed level after 50 ms (V) | 0.2551 | −0.0326 | −0.5282 |

The datasheet's 50 ms pulses reach both targets at 5.0 V with 14 ms to spare in erase and 20 ms in program. At
4.75 V neither target is reached in 50 ms, which agrees with the datasheet's minimum VPP of 5.0 V.

## Limits

- Charge moves only while MODE is in erase or program. Leakage in standby and read is not integrated, so the model
  gives no retention figure (see the retention note).
- The map is made at one VPP and one VDD. A record at another VPP needs its own map.
- The read equations take the stored level of the selected cell and a fixed leakage for the 15 others. They do not
  model a bitline that starts above the clamp level or the coupling of CG and RWL onto FG other than through
  ion_vt.
- Records read with the tt read parameters. Reads at other corners need model_match's characterisation.
