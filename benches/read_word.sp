read word: sixteen stored bits of one column read in turn through the macro's read path
.include ../circuits/column.spice
.include ../circuits/sense_amp.spice
.param tc=390.625n t0=200n tedge=200p thost=2n
* lowest erased and highest programmed levels after ten writes over the corners (cell_window)
.param erased=0.990 programmed=0.135

* SUPPLIES
* The sequencer's buffers and the DOUT load run from vbuf, as in the macro benches.
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* SEQUENCER OUTPUTS
* Bit i is row i, four clock cycles a bit: precharge, ReadSyn with RWL_EN, two idle cycles. Edges as the sequencer's
* output bridges make them, each through the sequencer's kit buffer.
vpre pre_src 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tc-tedge} {4*tc})
vsyn syn_src 0 pulse(0 {vdd} {t0+tc} {tedge} {tedge} {tc-tedge} {4*tc})
ven en_src 0 pulse(0 {vdd} {t0+tc} {tedge} {tedge} {tc-tedge} {4*tc})
rpre pre_src pre_in 1k
rsyn syn_src syn_in 1k
ren en_src en_in 1k
xbpre pre_in 0 0 vbuf vbuf pre_n sky130_fd_sc_hd__buf_2
xbsyn syn_in 0 0 vbuf vbuf readsyn sky130_fd_sc_hd__buf_2
xbrwl en_in 0 0 vbuf vbuf rwl_en sky130_fd_sc_hd__buf_2

* READ WORD LINES
* A kit nor2_1 per row stands in for the row driver's NAND and inverter, so RWL rises four gates after the
* sequencer's edge as in the macro. Its second input (sel0_n to sel15_n) is the row decode, low through the row's
* frame. The capacitors are the other fifteen columns' cells on each word line, 2.2 fF a column in read (extracted
* column, tt).
xen_n rwl_en 0 0 vdd vdd rwl_en_n sky130_fd_sc_hd__inv_1
vsel0 sel0_src 0 pulse({vdd} 0 {t0+0*tc} {thost} {thost} {4*tc-thost} 1)
vsel1 sel1_src 0 pulse({vdd} 0 {t0+4*tc} {thost} {thost} {4*tc-thost} 1)
vsel2 sel2_src 0 pulse({vdd} 0 {t0+8*tc} {thost} {thost} {4*tc-thost} 1)
vsel3 sel3_src 0 pulse({vdd} 0 {t0+12*tc} {thost} {thost} {4*tc-thost} 1)
vsel4 sel4_src 0 pulse({vdd} 0 {t0+16*tc} {thost} {thost} {4*tc-thost} 1)
vsel5 sel5_src 0 pulse({vdd} 0 {t0+20*tc} {thost} {thost} {4*tc-thost} 1)
vsel6 sel6_src 0 pulse({vdd} 0 {t0+24*tc} {thost} {thost} {4*tc-thost} 1)
vsel7 sel7_src 0 pulse({vdd} 0 {t0+28*tc} {thost} {thost} {4*tc-thost} 1)
vsel8 sel8_src 0 pulse({vdd} 0 {t0+32*tc} {thost} {thost} {4*tc-thost} 1)
vsel9 sel9_src 0 pulse({vdd} 0 {t0+36*tc} {thost} {thost} {4*tc-thost} 1)
vsel10 sel10_src 0 pulse({vdd} 0 {t0+40*tc} {thost} {thost} {4*tc-thost} 1)
vsel11 sel11_src 0 pulse({vdd} 0 {t0+44*tc} {thost} {thost} {4*tc-thost} 1)
vsel12 sel12_src 0 pulse({vdd} 0 {t0+48*tc} {thost} {thost} {4*tc-thost} 1)
vsel13 sel13_src 0 pulse({vdd} 0 {t0+52*tc} {thost} {thost} {4*tc-thost} 1)
vsel14 sel14_src 0 pulse({vdd} 0 {t0+56*tc} {thost} {thost} {4*tc-thost} 1)
vsel15 sel15_src 0 pulse({vdd} 0 {t0+60*tc} {thost} {thost} {4*tc-thost} 1)
rsel0 sel0_src sel0_n 1k
rsel1 sel1_src sel1_n 1k
rsel2 sel2_src sel2_n 1k
rsel3 sel3_src sel3_n 1k
rsel4 sel4_src sel4_n 1k
rsel5 sel5_src sel5_n 1k
rsel6 sel6_src sel6_n 1k
rsel7 sel7_src sel7_n 1k
rsel8 sel8_src sel8_n 1k
rsel9 sel9_src sel9_n 1k
rsel10 sel10_src sel10_n 1k
rsel11 sel11_src sel11_n 1k
rsel12 sel12_src sel12_n 1k
rsel13 sel13_src sel13_n 1k
rsel14 sel14_src sel14_n 1k
rsel15 sel15_src sel15_n 1k
xrwl0 rwl_en_n sel0_n 0 0 vdd vdd rwl0 sky130_fd_sc_hd__nor2_1
xrwl1 rwl_en_n sel1_n 0 0 vdd vdd rwl1 sky130_fd_sc_hd__nor2_1
xrwl2 rwl_en_n sel2_n 0 0 vdd vdd rwl2 sky130_fd_sc_hd__nor2_1
xrwl3 rwl_en_n sel3_n 0 0 vdd vdd rwl3 sky130_fd_sc_hd__nor2_1
xrwl4 rwl_en_n sel4_n 0 0 vdd vdd rwl4 sky130_fd_sc_hd__nor2_1
xrwl5 rwl_en_n sel5_n 0 0 vdd vdd rwl5 sky130_fd_sc_hd__nor2_1
xrwl6 rwl_en_n sel6_n 0 0 vdd vdd rwl6 sky130_fd_sc_hd__nor2_1
xrwl7 rwl_en_n sel7_n 0 0 vdd vdd rwl7 sky130_fd_sc_hd__nor2_1
xrwl8 rwl_en_n sel8_n 0 0 vdd vdd rwl8 sky130_fd_sc_hd__nor2_1
xrwl9 rwl_en_n sel9_n 0 0 vdd vdd rwl9 sky130_fd_sc_hd__nor2_1
xrwl10 rwl_en_n sel10_n 0 0 vdd vdd rwl10 sky130_fd_sc_hd__nor2_1
xrwl11 rwl_en_n sel11_n 0 0 vdd vdd rwl11 sky130_fd_sc_hd__nor2_1
xrwl12 rwl_en_n sel12_n 0 0 vdd vdd rwl12 sky130_fd_sc_hd__nor2_1
xrwl13 rwl_en_n sel13_n 0 0 vdd vdd rwl13 sky130_fd_sc_hd__nor2_1
xrwl14 rwl_en_n sel14_n 0 0 vdd vdd rwl14 sky130_fd_sc_hd__nor2_1
xrwl15 rwl_en_n sel15_n 0 0 vdd vdd rwl15 sky130_fd_sc_hd__nor2_1
crwl0 rwl0 0 33f
crwl1 rwl1 0 33f
crwl2 rwl2 0 33f
crwl3 rwl3 0 33f
crwl4 rwl4 0 33f
crwl5 rwl5 0 33f
crwl6 rwl6 0 33f
crwl7 rwl7 0 33f
crwl8 rwl8 0 33f
crwl9 rwl9 0 33f
crwl10 rwl10 0 33f
crwl11 rwl11 0 33f
crwl12 rwl12 0 33f
crwl13 rwl13 0 33f
crwl14 rwl14 0 33f
crwl15 rwl15 0 33f

* DRIVER LEVELS IN READ
rcsel high csel 1k
rcseln low cseln 1k
rsl low sl 1k
rtg low tg 1k
rcg0 low cg0 1k
rcg1 low cg1 1k
rcg2 low cg2 1k
rcg3 low cg3 1k
rcg4 low cg4 1k
rcg5 low cg5 1k
rcg6 low cg6 1k
rcg7 low cg7 1k
rcg8 low cg8 1k
rcg9 low cg9 1k
rcg10 low cg10 1k
rcg11 low cg11 1k
rcg12 low cg12 1k
rcg13 low cg13 1k
rcg14 low cg14 1k
rcg15 low cg15 1k
rcsel_off low csel_off 1k
rcseln_off high cseln_off 1k

* COLUMN AND SENSE AMPLIFIER
xcolumn vdd 0 sl tg csel cseln sbl cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 column
xsense vdd 0 sbl pre_n readsyn dout sense_amp
* wire estimates of the macro: SBL from the array edge to the sense amplifier, the SL mesh across the array
csbl_wire sbl 0 10f
csl_wire sl 0 300f
* DOUT goes to the tag's baseband logic
xload dout 0 0 vbuf vbuf dout_n sky130_fd_sc_hd__inv_1
cdout dout 0 10f

* UNSELECTED COLUMNS
* Fifteen extracted columns seen from SBL and SL: their off select pairs, fifteen times each extracted capacitor of
* sbl, and the rest of their RBL and SL wire. Their cells are left out, because they reach SBL only through the off
* selects. model_match checks these values against the extraction.
xothers_n rbl_others csel_off sbl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xothers_p rbl_others cseln_off sbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
cothers_csel sbl csel_off 3.1845f
cothers_cseln sbl cseln_off 0.66825f
cothers_rbl sbl rbl_others 3.15585f
cothers_vdd sbl vdd 0.7641f
cothers_vss sbl 0 1.0779f
cothers_rbl_wire rbl_others 0 190.71f
cothers_sl sl 0 197.87f

* STORED WORD 0xA5C3
* Erased and programmed levels from the cell bench at the datasheet pulses, set in standby.
.ic v(fg0)={erased} v(fg1)={erased} v(fg2)={programmed} v(fg3)={programmed} v(fg4)={programmed} v(fg5)={programmed} v(fg6)={erased} v(fg7)={erased}
+ v(fg8)={erased} v(fg9)={programmed} v(fg10)={erased} v(fg11)={programmed} v(fg12)={programmed} v(fg13)={erased} v(fg14)={programmed} v(fg15)={erased}

* TIMES
vt0 nt0 0 {t0}
vtc ntc 0 {tc}
vlevel_erased level_erased 0 {erased}
vlevel_programmed level_programmed 0 {programmed}

* Gear integration with trtol 3. At tt the usual trtol of 7 read the access 4 % short of a run at reltol 1e-4, and
* the trapezoidal rule 6 % short.
.option method=gear trtol=3
.tran 2n {t0+64*tc+50n} 0 100n

.control
set num_threads=1
run
let t0 = v(nt0)[0]
let tc = v(ntc)[0]
let half = v(vdd)[0] / 2

* BITS READ
* Access is ReadSyn's rise to DOUT's first crossing while ReadSyn is high, where the bit differs from the one before.
* Each measure is cleared first, because a failed one keeps its old value, and a frame whose DOUT does not cross
* counts as a bit error with an access of 1 s.
compose expected values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
let bit_errors = 0
let access = 0
let dout_start = -1
meas tran dout_start find v(dout) at=$&t0
if dout_start lt 0
  echo "read_word: no DOUT before the first frame"
  quit 1
end
let previous = dout_start gt half
let i = 0
repeat 16
  let t_read = t0 + (4 * i + 1) * tc
  let window_start = t_read - tc / 4
  let window_end = t_read + tc / 4
  let syn_rise = -1
  meas tran syn_rise when v(readsyn)=$&half rise=1 from=$&window_start to=$&window_end
  let window_start = window_start + tc
  let window_end = window_end + tc
  let syn_fall = -1
  meas tran syn_fall when v(readsyn)=$&half fall=1 from=$&window_start to=$&window_end
  if syn_rise lt 0 | syn_fall lt 0
    echo "read_word: frame $&i has no ReadSyn pulse"
    quit 1
  end
  let t_sample = syn_fall + tc / 2
  let level = -1
  meas tran level find v(dout) at=$&t_sample
  if level lt -0.5
    echo "read_word: frame $&i has no DOUT sample"
    quit 1
  end
  let got = level gt half
  let wrong = got ne expected[i]
  if expected[i] ne previous
    let dout_at = -1
    if expected[i] gt 0.5
      meas tran dout_at when v(dout)=$&half rise=1 from=$&syn_rise to=$&syn_fall
    else
      meas tran dout_at when v(dout)=$&half fall=1 from=$&syn_rise to=$&syn_fall
    end
    let delay = dout_at - syn_rise
    if dout_at lt 0
      echo "read_word: frame $&i, DOUT did not cross while ReadSyn was high"
      let delay = 1
      let wrong = 1
    end
    if delay gt access
      let access = delay
    end
  end
  let bit_errors = bit_errors + wrong
  let previous = expected[i]
  let i = i + 1
end
let access_ns = 1e9 * access
print bit_errors access_ns

* FLOATING GATES
let t_end = t0 + 64 * tc
meas tran fg_one_end find v(fg0) at=$&t_end
meas tran fg_zero_end find v(fg2) at=$&t_end
let erased_level = v(level_erased)[0]
let programmed_level = v(level_programmed)[0]
let fg_one_drift_mv = 1000 * (fg_one_end - erased_level)
let fg_zero_drift_mv = 1000 * (fg_zero_end - programmed_level)
print fg_one_drift_mv fg_zero_drift_mv
.endc
.end
