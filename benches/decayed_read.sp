decayed read: one row holding a ladder of decayed erased levels, read serially at 640 kb/s
.include ../circuits/diet_sense.spice
.include lib/sequencer_cosim.spice

.param period=390.625n tedge=2n
.param t_power=1u t_vpp_on=12u
.param t_read=40u t_clock={t_read+period/2} t_stop={t_clock+(8+64*passes)*period}
* One pass reads columns 0 to 15. A second pass reads them back from 15 to 0, column 15 twice in a row, and costs
* as much again.
.param passes=1

* STORED LEVELS
* The read row holds a '1' after every '0' (the slow case of a single-ended read) at eight erased levels, and its
* '0' bits at the highest programmed level after ten years of standby (retention estimate, ff, 70 C). Every other row
* is at the highest erased level the write leaves, which gives the largest leakage of deselected cells.
.param one1=0.99 one2=0.96 one3=0.93 one4=0.90 one5=0.86 one6=0.81 one7=0.70 one8=0.53
.param zero=0.255 erased=0.990

* SUPPLIES
* The run starts with every node at 0 and the supplies off, an exact standby point, so no operating point is solved.
vdd vdd 0 pwl(0 0 {t_power} 0 {t_power+10u} {vdd})
vpp vpp 0 pwl(0 0 {t_vpp_on} 0 {t_vpp_on+10u} {vpp})
vbuf vbuf 0 {vdd}

* HOST SIGNALS
* Read row 5 from t_read. Edge n of the clock, E(n), is at t_clock + n*period, and frame f starts at E(8 + 4f).
vclk clk_src 0 pulse(0 {vdd} {t_clock} {tedge} {tedge} {period/2-tedge} {period})
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 30u 0 {30u+tedge} {vdd})
vmode0 mode0_src 0 pwl(0 0 {t_read} 0 {t_read+tedge} {vdd})
vrow_high row_high 0 {vdd}

* A_COL counts up from 0 to 15 in frames 0 to 15 and down from 15 to 0 in frames 16 to 31, changing 1.5 clocks
* before the frame that samples it. Each bit is an up train and a down train in series, and the two meet at the
* same level with opposite edges at frame 16.
vacol0_up acol0_mid 0 pulse(0 {vdd} {t_clock+10.5*period} {tedge} {tedge} {4*period-tedge} {8*period} 8)
vacol1_up acol1_mid 0 pulse(0 {vdd} {t_clock+14.5*period} {tedge} {tedge} {8*period-tedge} {16*period} 4)
vacol2_up acol2_mid 0 pulse(0 {vdd} {t_clock+22.5*period} {tedge} {tedge} {16*period-tedge} {32*period} 2)
vacol3_up acol3_mid 0 pulse(0 {vdd} {t_clock+38.5*period} {tedge} {tedge} {32*period-tedge} {64*period} 1)
vacol0_down acol0_src acol0_mid pulse(0 {vdd} {t_clock+70.5*period} {tedge} {tedge} {4*period-tedge} {8*period} 8)
vacol1_down acol1_src acol1_mid pulse(0 {vdd} {t_clock+70.5*period} {tedge} {tedge} {8*period-tedge} {16*period} 4)
vacol2_down acol2_src acol2_mid pulse(0 {vdd} {t_clock+70.5*period} {tedge} {tedge} {16*period-tedge} {32*period} 2)
vacol3_down acol3_src acol3_mid pulse(0 {vdd} {t_clock+70.5*period} {tedge} {tedge} {32*period-tedge} {64*period} 1)

* host driver impedance, row 5 addressed, DIN low
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rmode1 0 mode1 1k
rmode0 mode0_src mode0 1k
rarow3 0 a_row3 1k
rarow2 row_high a_row2 1k
rarow1 0 a_row1 1k
rarow0 row_high a_row0 1k
racol0 acol0_src a_col0 1k
racol1 acol1_src a_col1 1k
racol2 acol2_src a_col2 1k
racol3 acol3_src a_col3 1k
rdin15 0 din15 1k
rdin14 0 din14 1k
rdin13 0 din13 1k
rdin12 0 din12 1k
rdin11 0 din11 1k
rdin10 0 din10 1k
rdin9 0 din9 1k
rdin8 0 din8 1k
rdin7 0 din7 1k
rdin6 0 din6 1k
rdin5 0 din5 1k
rdin4 0 din4 1k
rdin3 0 din3 1k
rdin2 0 din2 1k
rdin1 0 din1 1k
rdin0 0 din0 1k

* SEQUENCER AND MACRO
xseq vbuf 0 clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0 pre_n readsyn rwl_en col3 col2 col1 col0 ready
+ sequencer_cosim
xdut vdd 0 vpp mode1 mode0 a_row3 a_row2 a_row1 a_row0 col3 col2 col1 col0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pre_n readsyn rwl_en dout diet_sense

* DOUT goes to the tag's baseband logic
xload dout 0 0 vbuf vbuf dout_n sky130_fd_sc_hd__inv_1
cdout dout 0 10f

* STORED CHARGE
* Set in standby, CG, TG and SL at 0 and the supplies off
.ic v(xdut.xc0.fg0)={erased} v(xdut.xc1.fg0)={erased} v(xdut.xc2.fg0)={erased} v(xdut.xc3.fg0)={erased} v(xdut.xc4.fg0)={erased} v(xdut.xc5.fg0)={erased} v(xdut.xc6.fg0)={erased} v(xdut.xc7.fg0)={erased}
.ic v(xdut.xc8.fg0)={erased} v(xdut.xc9.fg0)={erased} v(xdut.xc10.fg0)={erased} v(xdut.xc11.fg0)={erased} v(xdut.xc12.fg0)={erased} v(xdut.xc13.fg0)={erased} v(xdut.xc14.fg0)={erased} v(xdut.xc15.fg0)={erased}
.ic v(xdut.xc0.fg1)={erased} v(xdut.xc1.fg1)={erased} v(xdut.xc2.fg1)={erased} v(xdut.xc3.fg1)={erased} v(xdut.xc4.fg1)={erased} v(xdut.xc5.fg1)={erased} v(xdut.xc6.fg1)={erased} v(xdut.xc7.fg1)={erased}
.ic v(xdut.xc8.fg1)={erased} v(xdut.xc9.fg1)={erased} v(xdut.xc10.fg1)={erased} v(xdut.xc11.fg1)={erased} v(xdut.xc12.fg1)={erased} v(xdut.xc13.fg1)={erased} v(xdut.xc14.fg1)={erased} v(xdut.xc15.fg1)={erased}
.ic v(xdut.xc0.fg2)={erased} v(xdut.xc1.fg2)={erased} v(xdut.xc2.fg2)={erased} v(xdut.xc3.fg2)={erased} v(xdut.xc4.fg2)={erased} v(xdut.xc5.fg2)={erased} v(xdut.xc6.fg2)={erased} v(xdut.xc7.fg2)={erased}
.ic v(xdut.xc8.fg2)={erased} v(xdut.xc9.fg2)={erased} v(xdut.xc10.fg2)={erased} v(xdut.xc11.fg2)={erased} v(xdut.xc12.fg2)={erased} v(xdut.xc13.fg2)={erased} v(xdut.xc14.fg2)={erased} v(xdut.xc15.fg2)={erased}
.ic v(xdut.xc0.fg3)={erased} v(xdut.xc1.fg3)={erased} v(xdut.xc2.fg3)={erased} v(xdut.xc3.fg3)={erased} v(xdut.xc4.fg3)={erased} v(xdut.xc5.fg3)={erased} v(xdut.xc6.fg3)={erased} v(xdut.xc7.fg3)={erased}
.ic v(xdut.xc8.fg3)={erased} v(xdut.xc9.fg3)={erased} v(xdut.xc10.fg3)={erased} v(xdut.xc11.fg3)={erased} v(xdut.xc12.fg3)={erased} v(xdut.xc13.fg3)={erased} v(xdut.xc14.fg3)={erased} v(xdut.xc15.fg3)={erased}
.ic v(xdut.xc0.fg4)={erased} v(xdut.xc1.fg4)={erased} v(xdut.xc2.fg4)={erased} v(xdut.xc3.fg4)={erased} v(xdut.xc4.fg4)={erased} v(xdut.xc5.fg4)={erased} v(xdut.xc6.fg4)={erased} v(xdut.xc7.fg4)={erased}
.ic v(xdut.xc8.fg4)={erased} v(xdut.xc9.fg4)={erased} v(xdut.xc10.fg4)={erased} v(xdut.xc11.fg4)={erased} v(xdut.xc12.fg4)={erased} v(xdut.xc13.fg4)={erased} v(xdut.xc14.fg4)={erased} v(xdut.xc15.fg4)={erased}
* row 5, the ladder: the programmed level in the even columns, erased levels one1 to one8 in the odd ones
.ic v(xdut.xc0.fg5)={zero} v(xdut.xc1.fg5)={one1} v(xdut.xc2.fg5)={zero} v(xdut.xc3.fg5)={one2} v(xdut.xc4.fg5)={zero} v(xdut.xc5.fg5)={one3} v(xdut.xc6.fg5)={zero} v(xdut.xc7.fg5)={one4}
.ic v(xdut.xc8.fg5)={zero} v(xdut.xc9.fg5)={one5} v(xdut.xc10.fg5)={zero} v(xdut.xc11.fg5)={one6} v(xdut.xc12.fg5)={zero} v(xdut.xc13.fg5)={one7} v(xdut.xc14.fg5)={zero} v(xdut.xc15.fg5)={one8}
.ic v(xdut.xc0.fg6)={erased} v(xdut.xc1.fg6)={erased} v(xdut.xc2.fg6)={erased} v(xdut.xc3.fg6)={erased} v(xdut.xc4.fg6)={erased} v(xdut.xc5.fg6)={erased} v(xdut.xc6.fg6)={erased} v(xdut.xc7.fg6)={erased}
.ic v(xdut.xc8.fg6)={erased} v(xdut.xc9.fg6)={erased} v(xdut.xc10.fg6)={erased} v(xdut.xc11.fg6)={erased} v(xdut.xc12.fg6)={erased} v(xdut.xc13.fg6)={erased} v(xdut.xc14.fg6)={erased} v(xdut.xc15.fg6)={erased}
.ic v(xdut.xc0.fg7)={erased} v(xdut.xc1.fg7)={erased} v(xdut.xc2.fg7)={erased} v(xdut.xc3.fg7)={erased} v(xdut.xc4.fg7)={erased} v(xdut.xc5.fg7)={erased} v(xdut.xc6.fg7)={erased} v(xdut.xc7.fg7)={erased}
.ic v(xdut.xc8.fg7)={erased} v(xdut.xc9.fg7)={erased} v(xdut.xc10.fg7)={erased} v(xdut.xc11.fg7)={erased} v(xdut.xc12.fg7)={erased} v(xdut.xc13.fg7)={erased} v(xdut.xc14.fg7)={erased} v(xdut.xc15.fg7)={erased}
.ic v(xdut.xc0.fg8)={erased} v(xdut.xc1.fg8)={erased} v(xdut.xc2.fg8)={erased} v(xdut.xc3.fg8)={erased} v(xdut.xc4.fg8)={erased} v(xdut.xc5.fg8)={erased} v(xdut.xc6.fg8)={erased} v(xdut.xc7.fg8)={erased}
.ic v(xdut.xc8.fg8)={erased} v(xdut.xc9.fg8)={erased} v(xdut.xc10.fg8)={erased} v(xdut.xc11.fg8)={erased} v(xdut.xc12.fg8)={erased} v(xdut.xc13.fg8)={erased} v(xdut.xc14.fg8)={erased} v(xdut.xc15.fg8)={erased}
.ic v(xdut.xc0.fg9)={erased} v(xdut.xc1.fg9)={erased} v(xdut.xc2.fg9)={erased} v(xdut.xc3.fg9)={erased} v(xdut.xc4.fg9)={erased} v(xdut.xc5.fg9)={erased} v(xdut.xc6.fg9)={erased} v(xdut.xc7.fg9)={erased}
.ic v(xdut.xc8.fg9)={erased} v(xdut.xc9.fg9)={erased} v(xdut.xc10.fg9)={erased} v(xdut.xc11.fg9)={erased} v(xdut.xc12.fg9)={erased} v(xdut.xc13.fg9)={erased} v(xdut.xc14.fg9)={erased} v(xdut.xc15.fg9)={erased}
.ic v(xdut.xc0.fg10)={erased} v(xdut.xc1.fg10)={erased} v(xdut.xc2.fg10)={erased} v(xdut.xc3.fg10)={erased} v(xdut.xc4.fg10)={erased} v(xdut.xc5.fg10)={erased} v(xdut.xc6.fg10)={erased} v(xdut.xc7.fg10)={erased}
.ic v(xdut.xc8.fg10)={erased} v(xdut.xc9.fg10)={erased} v(xdut.xc10.fg10)={erased} v(xdut.xc11.fg10)={erased} v(xdut.xc12.fg10)={erased} v(xdut.xc13.fg10)={erased} v(xdut.xc14.fg10)={erased} v(xdut.xc15.fg10)={erased}
.ic v(xdut.xc0.fg11)={erased} v(xdut.xc1.fg11)={erased} v(xdut.xc2.fg11)={erased} v(xdut.xc3.fg11)={erased} v(xdut.xc4.fg11)={erased} v(xdut.xc5.fg11)={erased} v(xdut.xc6.fg11)={erased} v(xdut.xc7.fg11)={erased}
.ic v(xdut.xc8.fg11)={erased} v(xdut.xc9.fg11)={erased} v(xdut.xc10.fg11)={erased} v(xdut.xc11.fg11)={erased} v(xdut.xc12.fg11)={erased} v(xdut.xc13.fg11)={erased} v(xdut.xc14.fg11)={erased} v(xdut.xc15.fg11)={erased}
.ic v(xdut.xc0.fg12)={erased} v(xdut.xc1.fg12)={erased} v(xdut.xc2.fg12)={erased} v(xdut.xc3.fg12)={erased} v(xdut.xc4.fg12)={erased} v(xdut.xc5.fg12)={erased} v(xdut.xc6.fg12)={erased} v(xdut.xc7.fg12)={erased}
.ic v(xdut.xc8.fg12)={erased} v(xdut.xc9.fg12)={erased} v(xdut.xc10.fg12)={erased} v(xdut.xc11.fg12)={erased} v(xdut.xc12.fg12)={erased} v(xdut.xc13.fg12)={erased} v(xdut.xc14.fg12)={erased} v(xdut.xc15.fg12)={erased}
.ic v(xdut.xc0.fg13)={erased} v(xdut.xc1.fg13)={erased} v(xdut.xc2.fg13)={erased} v(xdut.xc3.fg13)={erased} v(xdut.xc4.fg13)={erased} v(xdut.xc5.fg13)={erased} v(xdut.xc6.fg13)={erased} v(xdut.xc7.fg13)={erased}
.ic v(xdut.xc8.fg13)={erased} v(xdut.xc9.fg13)={erased} v(xdut.xc10.fg13)={erased} v(xdut.xc11.fg13)={erased} v(xdut.xc12.fg13)={erased} v(xdut.xc13.fg13)={erased} v(xdut.xc14.fg13)={erased} v(xdut.xc15.fg13)={erased}
.ic v(xdut.xc0.fg14)={erased} v(xdut.xc1.fg14)={erased} v(xdut.xc2.fg14)={erased} v(xdut.xc3.fg14)={erased} v(xdut.xc4.fg14)={erased} v(xdut.xc5.fg14)={erased} v(xdut.xc6.fg14)={erased} v(xdut.xc7.fg14)={erased}
.ic v(xdut.xc8.fg14)={erased} v(xdut.xc9.fg14)={erased} v(xdut.xc10.fg14)={erased} v(xdut.xc11.fg14)={erased} v(xdut.xc12.fg14)={erased} v(xdut.xc13.fg14)={erased} v(xdut.xc14.fg14)={erased} v(xdut.xc15.fg14)={erased}
.ic v(xdut.xc0.fg15)={erased} v(xdut.xc1.fg15)={erased} v(xdut.xc2.fg15)={erased} v(xdut.xc3.fg15)={erased} v(xdut.xc4.fg15)={erased} v(xdut.xc5.fg15)={erased} v(xdut.xc6.fg15)={erased} v(xdut.xc7.fg15)={erased}
.ic v(xdut.xc8.fg15)={erased} v(xdut.xc9.fg15)={erased} v(xdut.xc10.fg15)={erased} v(xdut.xc11.fg15)={erased} v(xdut.xc12.fg15)={erased} v(xdut.xc13.fg15)={erased} v(xdut.xc14.fg15)={erased} v(xdut.xc15.fg15)={erased}

* MEASUREMENT VALUES
vmt_clock mt_clock 0 {t_clock}
vmt_read mt_read 0 {t_read}
vmt_passes mt_passes 0 {passes}
vmt_zero mt_zero 0 {zero}
vmt_one1 mt_one1 0 {one1}
vmt_one2 mt_one2 0 {one2}
vmt_one3 mt_one3 0 {one3}
vmt_one4 mt_one4 0 {one4}
vmt_one5 mt_one5 0 {one5}
vmt_one6 mt_one6 0 {one6}
vmt_one7 mt_one7 0 {one7}
vmt_one8 mt_one8 0 {one8}

.option klu
.tran 10n {t_stop} 0 50n uic

.control
set num_threads=1
* Gear for the clocked read, with the usual trtol that XSPICE would cut to 1
option method=gear
set xtrtol=7
save v(clk) v(dout) v(readsyn) v(vdd) v(mt_clock) v(mt_read) v(mt_passes) v(mt_zero) v(mt_one1) v(mt_one2) v(mt_one3)
save v(mt_one4) v(mt_one5) v(mt_one6) v(mt_one7) v(mt_one8)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdut.xc{$c}.fg5)
end
run
let t_clock = v(mt_clock)[0]
let period = 390.625e-9
let half = vecmax(v(vdd)) / 2
let access_limit = 300e-9
let passes = v(mt_passes)[0]
if passes lt 0.5 | passes gt 2.5
  echo "decayed_read: passes must be 1 or 2"
  quit 1
end
compose ladder values 0 0 0 0 0 0 0 0
foreach k 1 2 3 4 5 6 7 8
  let ladder[{$k}-1] = v(mt_one{$k})[0]
end

* LADDER READS
* Frame f reads column(f). A bit is right when DOUT at E(11 + 4f) holds it and, where DOUT held the other value
* before, DOUT crosses VDD/2 within 300 ns of ReadSyn's rise and before ReadSyn falls. Every measured value is
* cleared before its measure, because a failed measure keeps its old value, and a frame whose ReadSyn, DOUT sample
* or DOUT crossing is missing counts as a failed bit. Slot k of the ladder holds column 2k + 1, plus 8 in the second
* pass.
compose column values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
let one_ok = vector(16) * 0 + 1
let one_access = vector(16) * 0
let one_timed = vector(16) * 0
let zero_errors = 0
let zero_access = 0
let readsyn_missing = 0
let t_first = t_clock + 8 * period
let dout_start = -1
meas tran dout_start find v(dout) at=$&t_first
let previous = dout_start gt half
if dout_start lt -0.5
  let previous = -1
end
let f = 0
while f lt 16 * passes
  let col = column[f]
  let expected = col - 2 * floor(col / 2)
  let t_nominal = t_clock + (9 + 4 * f) * period
  let window_start = t_nominal - period / 4
  let window_end = t_nominal + period / 4
  let syn_rise = -1
  meas tran syn_rise when v(readsyn)=$&half rise=1 from=$&window_start to=$&window_end
  let window_start = window_start + period
  let window_end = window_end + period
  let syn_fall = -1
  meas tran syn_fall when v(readsyn)=$&half fall=1 from=$&window_start to=$&window_end
  let t_sample = t_clock + (11 + 4 * f) * period
  let level = -1
  meas tran level find v(dout) at=$&t_sample
  let wrong = 1
  let got = -1
  if level gt -0.5
    let got = level gt half
    let wrong = got ne expected
  end
  let access = 0
  let timed = 0
  if syn_rise lt 0 | syn_fall lt 0
    let readsyn_missing = readsyn_missing + 1
    let wrong = 1
  else
    if expected ne previous
      let timed = 1
      let dout_at = -1
      if expected gt 0.5
        meas tran dout_at when v(dout)=$&half rise=1 from=$&syn_rise to=$&syn_fall
      else
        meas tran dout_at when v(dout)=$&half fall=1 from=$&syn_rise to=$&syn_fall
      end
      let access = 1
      if dout_at gt 0
        let access = dout_at - syn_rise
      end
    end
  end
  let passed = (1 - wrong) * (access le access_limit)
  if expected gt 0.5
    let slot = 8 * floor(f / 16) + (col - 1) / 2
    let one_ok[slot] = passed
    let one_access[slot] = access
    let one_timed[slot] = timed
  else
    let zero_errors = zero_errors + 1 - passed
    if access gt zero_access
      let zero_access = access
    end
  end
  let previous = got
  let f = f + 1
end

* LEVEL LIMIT
* The lowest ladder level at and above which every '1' read passed in every pass. The ladder must fall from one1
* to one8, or the limit means nothing.
let passed_levels = 0
let stop = 0
let k = 0
while k lt 8
  if k gt 0
    if ladder[k] ge ladder[k - 1]
      let name_index = k + 1
      echo "decayed_read: the ladder does not fall at one$&name_index"
      quit 1
    end
  end
  if one_ok[k] * one_ok[k + 8] lt 0.5
    let stop = 1
  end
  if stop lt 0.5
    let passed_levels = k + 1
  end
  let k = k + 1
end
foreach k 1 2 3 4 5 6 7 8
  let level_v = ladder[{$k}-1]
  let forward_ok = one_ok[{$k}-1]
  let reverse_ok = one_ok[{$k}+7]
  let forward_ns = 1e9 * one_access[{$k}-1]
  let reverse_ns = 1e9 * one_access[{$k}+7]
  let forward_timed = one_timed[{$k}-1]
  let reverse_timed = one_timed[{$k}+7]
  echo "one{$k}_level_v = $&level_v"
  echo "one{$k}_forward_ok = $&forward_ok"
  echo "one{$k}_forward_access_ns = $&forward_ns"
  echo "one{$k}_forward_timed = $&forward_timed"
  if passes gt 1.5
    echo "one{$k}_reverse_ok = $&reverse_ok"
    echo "one{$k}_reverse_access_ns = $&reverse_ns"
    echo "one{$k}_reverse_timed = $&reverse_timed"
  end
end
let zero_access_ns = 1e9 * zero_access
print zero_errors zero_access_ns readsyn_missing passed_levels
if passed_levels gt 0.5
  let erased_read_limit_v = ladder[passed_levels - 1]
  print erased_read_limit_v
else
  echo "decayed_read: the top of the ladder failed, so the limit lies above it"
end

* FLOATING GATES
* The read row before read entry against its stored levels, and its move over the reads. A '0' cell's FG rises
* by tens of mV while its readout drain, which nothing discharges, stays at the bitline level after a read.
let t_before = v(mt_read)[0] - 1e-6
let t_end = t_clock + (7.5 + 64 * passes) * period
let fg_settle = 0
let fg_drift = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let col = $c
  let stored = v(mt_zero)[0]
  if col - 2 * floor(col / 2) gt 0.5
    let stored = ladder[floor(col / 2)]
  end
  let fg_before = -10
  let fg_after = -10
  meas tran fg_before find v(xdut.xc{$c}.fg5) at=$&t_before
  meas tran fg_after find v(xdut.xc{$c}.fg5) at=$&t_end
  if fg_before lt -5 | fg_after lt -5
    echo "decayed_read: no FG level of column {$c}"
    quit 1
  end
  if abs(fg_before - stored) gt fg_settle
    let fg_settle = abs(fg_before - stored)
  end
  if abs(fg_after - fg_before) gt fg_drift
    let fg_drift = abs(fg_after - fg_before)
  end
end
let fg_settle_mv = 1000 * fg_settle
let fg_drift_mv = 1000 * fg_drift
print fg_settle_mv fg_drift_mv
.endc
.end
