macro write and read-back: erase row 3, program 0xC3A5, read it and the untouched row 9 at 640 kb/s
.include ../circuits/diet_sense.spice
.include lib/sequencer_cosim.spice
.include lib/stored_state.spice

* PULSE TABLE
* 50 ms where VPP is 5.0 V or above, the shorter and so the weaker of the two that the datasheet allows there, and
* 400 ms below.
.param period=390.625n tedge=2n te={vpp < 4.99 ? 400m : 50m} tp={te}
.param t_power=1u t_vpp_on=12u
.param t_erase=60u t_erase_end={t_erase+te} t_din={t_erase_end+20u} t_program={t_erase_end+40u}
.param t_program_end={t_program+tp} t_row4={t_program_end+20u} t_row3={t_program_end+520u}
.param t_read={t_program_end+600u} t_clock={t_read+period/2}
.param t_vpp_off={t_clock+76*period} t_stop={t_clock+170*period}

* SUPPLIES
* The run starts with every node at 0 and the supplies off, which is an exact standby point, so no operating point
* is solved. VDD comes up first, then VPP.
vdd vdd 0 pwl(0 0 {t_power} 0 {t_power+10u} {vdd})
vpp vpp_src 0 pwl(0 0 {t_vpp_on} 0 {t_vpp_on+10u} {vpp} {t_vpp_off} {vpp} {t_vpp_off+5u} 0)
rvpp vpp_src vpp 10
vbuf vbuf 0 {vdd}

* HOST SIGNALS
* The clock stays stopped through both write pulses and the standby between the two reads, so it runs as two bursts
* in series. Edge n of the clock, E(n), is at t_clock + n*period, and the sequencer starts the first bit frame at E8
* after read entry. The first read ends in cycle 1 of frame 16, half a period after E73, with the clock stopped at
* that edge, so the sequencer must end the frame and drop the word line without a clock edge.
vclk_first clk_burst 0 pulse(0 {vdd} {t_clock} {tedge} {tedge} {period/2-tedge} {period} 74)
vclk_second clk_src clk_burst pulse(0 {vdd} {t_clock+127*period} {tedge} {tedge} {period/2-tedge} {period} 43)
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 1u 0 {1u+tedge} {vdd})

* mode: erase, standby, program, standby, read row 3, standby with VPP removed, read row 9
vmode1 mode1_src 0 pwl(0 0 {t_erase} 0 {t_erase+tedge} {vdd} {t_erase_end} {vdd} {t_erase_end+tedge} 0
+ {t_program} 0 {t_program+tedge} {vdd} {t_program_end} {vdd} {t_program_end+tedge} 0)
vmode0 mode0_src 0 pwl(0 0 {t_program} 0 {t_program+tedge} {vdd} {t_program_end} {vdd} {t_program_end+tedge} 0
+ {t_read} 0 {t_read+tedge} {vdd} {t_clock+73.5*period} {vdd} {t_clock+73.5*period+tedge} 0
+ {t_clock+127.5*period} 0 {t_clock+127.5*period+tedge} {vdd})

* A_ROW is 4 for 500 us after the program pulse ends with the clock stopped, then 3, then 9 between the reads
varow0 arow0_src 0 pwl(0 0 30u 0 {30u+tedge} {vdd} {t_row4} {vdd} {t_row4+tedge} 0 {t_row3} 0 {t_row3+tedge} {vdd})
varow1 arow1_src 0 pwl(0 0 30u 0 {30u+tedge} {vdd} {t_row4} {vdd} {t_row4+tedge} 0 {t_row3} 0 {t_row3+tedge} {vdd}
+ {t_clock+100*period} {vdd} {t_clock+100*period+tedge} 0)
varow2 arow2_src 0 pwl(0 0 {t_row4} 0 {t_row4+tedge} {vdd} {t_row3} {vdd} {t_row3+tedge} 0)
varow3 arow3_src 0 pwl(0 0 {t_clock+100*period} 0 {t_clock+100*period+tedge} {vdd})

* A_COL counts 0 to 15 in each read, changing 1.5 clocks before the frame that samples it
vacol0 acol0_src 0 pulse(0 {vdd} {t_clock+10.5*period} {tedge} {tedge} {4*period-tedge} {8*period})
vacol1 acol1_src 0 pulse(0 {vdd} {t_clock+14.5*period} {tedge} {tedge} {8*period-tedge} {16*period})
vacol2 acol2_src 0 pulse(0 {vdd} {t_clock+22.5*period} {tedge} {tedge} {16*period-tedge} {32*period})
vacol3 acol3_src 0 pulse(0 {vdd} {t_clock+38.5*period} {tedge} {tedge} {32*period-tedge} {64*period})

* DIN is 0xC3A5 from before program entry and is cleared 1 ms into the pulse, which the data latches must ignore
.param din_on={t_din} din_off={t_program+1m}
vdin_one din_one 0 pwl(0 0 {din_on} 0 {din_on+tedge} {vdd} {din_off} {vdd} {din_off+tedge} 0)
rdin15 din_one din15 1k
rdin14 din_one din14 1k
rdin13 0 din13 1k
rdin12 0 din12 1k
rdin11 0 din11 1k
rdin10 0 din10 1k
rdin9 din_one din9 1k
rdin8 din_one din8 1k
rdin7 din_one din7 1k
rdin6 0 din6 1k
rdin5 din_one din5 1k
rdin4 0 din4 1k
rdin3 0 din3 1k
rdin2 din_one din2 1k
rdin1 0 din1 1k
rdin0 din_one din0 1k

* host driver impedance
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rmode1 mode1_src mode1 1k
rmode0 mode0_src mode0 1k
rarow0 arow0_src a_row0 1k
rarow1 arow1_src a_row1 1k
rarow2 arow2_src a_row2 1k
rarow3 arow3_src a_row3 1k
racol0 acol0_src a_col0 1k
racol1 acol1_src a_col1 1k
racol2 acol2_src a_col2 1k
racol3 acol3_src a_col3 1k

* SEQUENCER AND MACRO
xseq vbuf 0 clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0 pre_n readsyn rwl_en col3 col2 col1 col0 ready
+ sequencer_cosim
xdut vdd 0 vpp mode1 mode0 a_row3 a_row2 a_row1 a_row0 col3 col2 col1 col0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pre_n readsyn rwl_en dout diet_sense

* DOUT goes to the tag's baseband logic
xload dout 0 0 vbuf vbuf dout_n sky130_fd_sc_hd__inv_1
cdout dout 0 10f

* MEASUREMENT TIMES
vmt_clock mt_clock 0 {t_clock}
vmt_row4 mt_row4 0 {t_row4}
vmt_row3 mt_row3 0 {t_row3}
vmt_program_end mt_program_end 0 {t_program_end}
vmt_read_phase mt_read_phase 0 pwl(0 0 {t_read-10u} 0 {t_read-9u} 1)

* A resumed run takes 5e-5 of tmax (5 ns here) as the least breakpoint spacing unless minbreak is given. It then
* steps over the 2 ns clock edges and refuses the step cuts that d_cosim needs to place its outputs in time.
* Gear integration throughout. Under the trapezoidal rule at sf every data latch of the column driver flipped as
* program rose, because program follows SL and no breakpoint marks its edge, so one long step crossed it.
* chgtol 1e-17 and abstol 1e-14 through the writes, as in sense_margin. Against 1e-18 and 1e-15 at tt and ss they
* moved no written level by more than 0.05 mV and access by under 0.1 %, for half the write phase's CPU time.
.option chgtol=1e-17 abstol=1e-14 minbreak=1p klu method=gear
.tran 10n {t_stop} 0 100u uic

.control
set num_threads=1
* XSPICE cuts trtol from 7 to 1 in any circuit with a code model. At tt the usual 7 left every written level
* within 0.1 mV of a run at 1, for a third of the write phase's CPU time.
set xtrtol=7
save v(clk) v(dout) v(readsyn) v(ready) v(vdd) v(vpp) v(xdut.sl) v(mt_clock) v(mt_row4) v(mt_row3) v(mt_read_phase)
save v(mt_program_end) v(mode0) v(xdut.xcolumns.program_buf)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdut.rwl{$r}) v(xdut.tg{$r})
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xc{$c}.fg{$r})
  end
end
* The tight tolerances matter only while charge tunnels, so they go back to the defaults once the writes are over.
* The clocked read runs with no device bypass, so every device is evaluated at every step.
stop when v(mt_read_phase) > 0.5
run
delete all
option chgtol=1e-14 abstol=1e-12
resume

let t_clock = v(mt_clock)[0]
let period = 390.625e-9
let vdd_run = vecmax(v(vdd))
let half = vdd_run / 2

* BITS READ
* Row 3 is read at frames 0 to 15 (E8 on), row 9 at frames 32 to 39 (E136 on), both from column 0 up. Row 9 is read
* for its first eight bits, which hold both values and both orders, to keep the run within the CPU budget of CI.
* Edges are found on the vectors, because a time passed through $& keeps only seven digits (100 ns at 100 ms).
compose written values 1 0 1 0 0 1 0 1 1 1 0 0 0 0 1 1
compose untouched values 0 1 1 0 1 0 0 1
let t = time
let syn_high = v(readsyn) gt half
let dout_high = v(dout) gt half
let bit_errors = 0
let access_worst = 0
let access_row3 = 0
let access_row9 = 0
let previous = 0
let k = 0
while k lt 24
  if k lt 16
    let frame = k
    let expected = written[k]
  else
    let frame = k + 16
    let expected = untouched[k - 16]
  end
  let t_syn = t_clock + (9 + 4 * frame) * period
  let t_sample = t_clock + (11 + 4 * frame) * period
  let got = -1
  meas tran got find v(dout) at=$&t_sample
  let bit = got gt half
  if bit ne expected
    let bit_errors = bit_errors + 1
  end
  let window = (t ge (t_syn - 20e-9)) * (t le (t_syn + period))
  let syn_at = vecmin(t + (1 - window * syn_high))
  let moved = window * (t ge syn_at) * abs(dout_high - previous)
  let dout_at = vecmin(t + (1 - moved))
  if expected ne previous
    let access = dout_at - syn_at
    if access gt access_worst
      let access_worst = access
    end
    if k lt 16
      if access gt access_row3
        let access_row3 = access
      end
    else
      if access gt access_row9
        let access_row9 = access
      end
    end
  end
  let previous = bit
  let k = k + 1
end
let access_ns = 1e9 * access_worst
let access_written_ns = 1e9 * access_row3
let access_untouched_ns = 1e9 * access_row9
print bit_errors access_ns access_written_ns access_untouched_ns

* READSYN TIMING
* Each ReadSyn edge at the macro pin is timed from the host clock edge that causes it, both at VDD/2: the rise from
* E(9 + 4*frame) and the fall from E(10 + 4*frame). An edge missing within a quarter period of its clock edge counts
* as a quarter period or more, and a missing clock edge as 1 s, so a slipped frame cannot pass.
let clk_high = v(clk) gt half
let skew_worst = 0
let k = 0
while k lt 48
  let frame = floor(k / 2)
  if frame ge 16
    let frame = frame + 16
  end
  let rising = 1 - (k - 2 * floor(k / 2))
  let t_edge = t_clock + (10 + 4 * frame - rising) * period
  let near = (t ge (t_edge - period / 4)) * (t le (t_edge + period / 4))
  let clk_at = vecmin(t + (1 - near * clk_high))
  let after = (t ge (clk_at - period / 4)) * (t le (clk_at + period / 4))
  let syn_at = vecmin(t + (1 - after * (1 - abs(syn_high - rising))))
  let skew = abs(syn_at - clk_at)
  if clk_at gt t_edge + period
    let skew = 1
  end
  if skew gt skew_worst
    let skew_worst = skew
  end
  let k = k + 1
end
let readsyn_skew_ns = 1e9 * skew_worst
print readsyn_skew_ns

* DATA LATCHES
* 10 us before the program pulse ends, long after DIN was cleared: TG of each '1' column at VINH, each '0' at VSS
let t_program_end = v(mt_program_end)[0]
let t_check = t_program_end - 10u
let vpp_run = vecmax(v(vpp))
let latch_errors = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tg_end find v(xdut.tg{$c}) at=$&t_check
  if written[$c] > 0.5
    if tg_end < 0.4 * vpp_run
      let latch_errors = latch_errors + 1
    end
  else
    if tg_end > 0.1
      let latch_errors = latch_errors + 1
    end
  end
end
print latch_errors

* The data latches close once program reaches the column driver, after SL is up: DIN must hold until then
meas tran din_close trig v(mode0) val=$&half rise=1 targ v(xdut.xcolumns.program_buf) val=$&half rise=1
let din_close_ns = 1e9 * din_close
print din_close_ns

* WORD LINES IN STANDBY
* From half a period after the first read's exit to the clock edge that follows re-entry, every RWL must stay low
let standby = (t ge (t_clock + 74 * period)) * (t le (t_clock + 127 * period))
let rwl_standby_max_v = -10
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rwl_in_standby = vecmax(standby * v(xdut.rwl{$r}))
  if rwl_in_standby > rwl_standby_max_v
    let rwl_standby_max_v = rwl_in_standby
  end
end
print rwl_standby_max_v

* FLOATING GATES
* The two rows read back, before and after the writes
let t_row4 = v(mt_row4)[0]
let t_row3 = v(mt_row3)[0]
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran fg_start find v(xdut.xc{$c}.fg3) at=50u
  meas tran fg_end find v(xdut.xc{$c}.fg3) at=$&t_row3
  echo "fg_row3_start_col{$c} = $&fg_start"
  echo "fg_row3_col{$c} = $&fg_end"
  meas tran fg_end find v(xdut.xc{$c}.fg9) at=$&t_row3
  echo "fg_row9_col{$c} = $&fg_end"
end

* Row 4 while A_ROW points at it with the clock stopped after the program pulse
let row4_drift = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran fg_a find v(xdut.xc{$c}.fg4) at=$&t_row4
  meas tran fg_b find v(xdut.xc{$c}.fg4) at=$&t_row3
  if abs(fg_b - fg_a) > row4_drift
    let row4_drift = abs(fg_b - fg_a)
  end
end
let row4_drift_mv = 1000 * row4_drift

* Readout gate to source over the whole run, every cell
let mr_gate_max_v = -10
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vgs = v(xdut.xc{$c}.fg{$r}) - v(xdut.sl)
    if vecmax(vgs) > mr_gate_max_v
      let mr_gate_max_v = vecmax(vgs)
    end
  end
end
print row4_drift_mv mr_gate_max_v
.endc
.end
