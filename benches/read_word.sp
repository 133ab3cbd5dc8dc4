read word: sixteen stored bits of one column read in turn
.include ../circuits/column.spice
.include ../circuits/sense_amp.spice
.param tc=390.625n tr=1n t0=200n
* lowest erased and highest programmed levels after ten writes over the corners (cell_window)
.param erased=0.990 programmed=0.135

* SUPPLIES
vdd vdd 0 {vdd}
vsa vdd_sa 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* READ FRAMES
* Bit i is row i, four clock cycles a bit: precharge, sense, two idle cycles.
vpre epre 0 pwl(0 {vdd} {t0+0*tc} {vdd} {t0+0*tc+tr} 0 {t0+1*tc} 0 {t0+1*tc+tr} {vdd}
+ {t0+4*tc} {vdd} {t0+4*tc+tr} 0 {t0+5*tc} 0 {t0+5*tc+tr} {vdd}
+ {t0+8*tc} {vdd} {t0+8*tc+tr} 0 {t0+9*tc} 0 {t0+9*tc+tr} {vdd}
+ {t0+12*tc} {vdd} {t0+12*tc+tr} 0 {t0+13*tc} 0 {t0+13*tc+tr} {vdd}
+ {t0+16*tc} {vdd} {t0+16*tc+tr} 0 {t0+17*tc} 0 {t0+17*tc+tr} {vdd}
+ {t0+20*tc} {vdd} {t0+20*tc+tr} 0 {t0+21*tc} 0 {t0+21*tc+tr} {vdd}
+ {t0+24*tc} {vdd} {t0+24*tc+tr} 0 {t0+25*tc} 0 {t0+25*tc+tr} {vdd}
+ {t0+28*tc} {vdd} {t0+28*tc+tr} 0 {t0+29*tc} 0 {t0+29*tc+tr} {vdd}
+ {t0+32*tc} {vdd} {t0+32*tc+tr} 0 {t0+33*tc} 0 {t0+33*tc+tr} {vdd}
+ {t0+36*tc} {vdd} {t0+36*tc+tr} 0 {t0+37*tc} 0 {t0+37*tc+tr} {vdd}
+ {t0+40*tc} {vdd} {t0+40*tc+tr} 0 {t0+41*tc} 0 {t0+41*tc+tr} {vdd}
+ {t0+44*tc} {vdd} {t0+44*tc+tr} 0 {t0+45*tc} 0 {t0+45*tc+tr} {vdd}
+ {t0+48*tc} {vdd} {t0+48*tc+tr} 0 {t0+49*tc} 0 {t0+49*tc+tr} {vdd}
+ {t0+52*tc} {vdd} {t0+52*tc+tr} 0 {t0+53*tc} 0 {t0+53*tc+tr} {vdd}
+ {t0+56*tc} {vdd} {t0+56*tc+tr} 0 {t0+57*tc} 0 {t0+57*tc+tr} {vdd}
+ {t0+60*tc} {vdd} {t0+60*tc+tr} 0 {t0+61*tc} 0 {t0+61*tc+tr} {vdd})
vread eread 0 pwl(0 0 {t0+1*tc} 0 {t0+1*tc+tr} {vdd} {t0+2*tc} {vdd} {t0+2*tc+tr} 0
+ {t0+5*tc} 0 {t0+5*tc+tr} {vdd} {t0+6*tc} {vdd} {t0+6*tc+tr} 0
+ {t0+9*tc} 0 {t0+9*tc+tr} {vdd} {t0+10*tc} {vdd} {t0+10*tc+tr} 0
+ {t0+13*tc} 0 {t0+13*tc+tr} {vdd} {t0+14*tc} {vdd} {t0+14*tc+tr} 0
+ {t0+17*tc} 0 {t0+17*tc+tr} {vdd} {t0+18*tc} {vdd} {t0+18*tc+tr} 0
+ {t0+21*tc} 0 {t0+21*tc+tr} {vdd} {t0+22*tc} {vdd} {t0+22*tc+tr} 0
+ {t0+25*tc} 0 {t0+25*tc+tr} {vdd} {t0+26*tc} {vdd} {t0+26*tc+tr} 0
+ {t0+29*tc} 0 {t0+29*tc+tr} {vdd} {t0+30*tc} {vdd} {t0+30*tc+tr} 0
+ {t0+33*tc} 0 {t0+33*tc+tr} {vdd} {t0+34*tc} {vdd} {t0+34*tc+tr} 0
+ {t0+37*tc} 0 {t0+37*tc+tr} {vdd} {t0+38*tc} {vdd} {t0+38*tc+tr} 0
+ {t0+41*tc} 0 {t0+41*tc+tr} {vdd} {t0+42*tc} {vdd} {t0+42*tc+tr} 0
+ {t0+45*tc} 0 {t0+45*tc+tr} {vdd} {t0+46*tc} {vdd} {t0+46*tc+tr} 0
+ {t0+49*tc} 0 {t0+49*tc+tr} {vdd} {t0+50*tc} {vdd} {t0+50*tc+tr} 0
+ {t0+53*tc} 0 {t0+53*tc+tr} {vdd} {t0+54*tc} {vdd} {t0+54*tc+tr} 0
+ {t0+57*tc} 0 {t0+57*tc+tr} {vdd} {t0+58*tc} {vdd} {t0+58*tc+tr} 0
+ {t0+61*tc} 0 {t0+61*tc+tr} {vdd} {t0+62*tc} {vdd} {t0+62*tc+tr} 0)
vrwl0 erwl0 0 pwl(0 0 {t0+1*tc} 0 {t0+1*tc+tr} {vdd} {t0+2*tc} {vdd} {t0+2*tc+tr} 0)
vrwl1 erwl1 0 pwl(0 0 {t0+5*tc} 0 {t0+5*tc+tr} {vdd} {t0+6*tc} {vdd} {t0+6*tc+tr} 0)
vrwl2 erwl2 0 pwl(0 0 {t0+9*tc} 0 {t0+9*tc+tr} {vdd} {t0+10*tc} {vdd} {t0+10*tc+tr} 0)
vrwl3 erwl3 0 pwl(0 0 {t0+13*tc} 0 {t0+13*tc+tr} {vdd} {t0+14*tc} {vdd} {t0+14*tc+tr} 0)
vrwl4 erwl4 0 pwl(0 0 {t0+17*tc} 0 {t0+17*tc+tr} {vdd} {t0+18*tc} {vdd} {t0+18*tc+tr} 0)
vrwl5 erwl5 0 pwl(0 0 {t0+21*tc} 0 {t0+21*tc+tr} {vdd} {t0+22*tc} {vdd} {t0+22*tc+tr} 0)
vrwl6 erwl6 0 pwl(0 0 {t0+25*tc} 0 {t0+25*tc+tr} {vdd} {t0+26*tc} {vdd} {t0+26*tc+tr} 0)
vrwl7 erwl7 0 pwl(0 0 {t0+29*tc} 0 {t0+29*tc+tr} {vdd} {t0+30*tc} {vdd} {t0+30*tc+tr} 0)
vrwl8 erwl8 0 pwl(0 0 {t0+33*tc} 0 {t0+33*tc+tr} {vdd} {t0+34*tc} {vdd} {t0+34*tc+tr} 0)
vrwl9 erwl9 0 pwl(0 0 {t0+37*tc} 0 {t0+37*tc+tr} {vdd} {t0+38*tc} {vdd} {t0+38*tc+tr} 0)
vrwl10 erwl10 0 pwl(0 0 {t0+41*tc} 0 {t0+41*tc+tr} {vdd} {t0+42*tc} {vdd} {t0+42*tc+tr} 0)
vrwl11 erwl11 0 pwl(0 0 {t0+45*tc} 0 {t0+45*tc+tr} {vdd} {t0+46*tc} {vdd} {t0+46*tc+tr} 0)
vrwl12 erwl12 0 pwl(0 0 {t0+49*tc} 0 {t0+49*tc+tr} {vdd} {t0+50*tc} {vdd} {t0+50*tc+tr} 0)
vrwl13 erwl13 0 pwl(0 0 {t0+53*tc} 0 {t0+53*tc+tr} {vdd} {t0+54*tc} {vdd} {t0+54*tc+tr} 0)
vrwl14 erwl14 0 pwl(0 0 {t0+57*tc} 0 {t0+57*tc+tr} {vdd} {t0+58*tc} {vdd} {t0+58*tc+tr} 0)
vrwl15 erwl15 0 pwl(0 0 {t0+61*tc} 0 {t0+61*tc+tr} {vdd} {t0+62*tc} {vdd} {t0+62*tc+tr} 0)
rpre epre pre_n 1k
rreadsyn eread readsyn 1k
rrwl0 erwl0 rwl0 1k
rrwl1 erwl1 rwl1 1k
rrwl2 erwl2 rwl2 1k
rrwl3 erwl3 rwl3 1k
rrwl4 erwl4 rwl4 1k
rrwl5 erwl5 rwl5 1k
rrwl6 erwl6 rwl6 1k
rrwl7 erwl7 rwl7 1k
rrwl8 erwl8 rwl8 1k
rrwl9 erwl9 rwl9 1k
rrwl10 erwl10 rwl10 1k
rrwl11 erwl11 rwl11 1k
rrwl12 erwl12 rwl12 1k
rrwl13 erwl13 rwl13 1k
rrwl14 erwl14 rwl14 1k
rrwl15 erwl15 rwl15 1k
rcsel high csel 1k
rcseln low cseln 1k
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

* COLUMN AND SENSE AMPLIFIER
xcolumn vdd 0 0 tg csel cseln sbl cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 column
xsense vdd_sa 0 sbl pre_n readsyn dout sense_amp
* other column selects and the SBL wire, estimate
csbl sbl 0 60f
* sequencer input, estimate
cdout dout 0 10f

* STORED WORD 0xA5C3
* Erased and programmed levels from the cell bench at the datasheet pulses, set in standby.
.ic v(fg0)={erased} v(fg1)={erased} v(fg2)={programmed} v(fg3)={programmed} v(fg4)={programmed} v(fg5)={programmed} v(fg6)={erased} v(fg7)={erased}
+ v(fg8)={erased} v(fg9)={programmed} v(fg10)={erased} v(fg11)={programmed} v(fg12)={programmed} v(fg13)={erased} v(fg14)={programmed} v(fg15)={erased}

* TIMES
vt0 nt0 0 {t0}
vtc ntc 0 {tc}
vlevel_erased level_erased 0 {erased}
vlevel_programmed level_programmed 0 {programmed}

.tran 2n {t0+64*tc+50n} 0 20n

.control
set num_threads=1
run
let t0 = v(nt0)[0]
let tc = v(ntc)[0]
let half = v(vdd)[0] / 2
let expected = vector(16)
let expected[0] = 1
let expected[1] = 1
let expected[2] = 0
let expected[3] = 0
let expected[4] = 0
let expected[5] = 0
let expected[6] = 1
let expected[7] = 1
let expected[8] = 1
let expected[9] = 0
let expected[10] = 1
let expected[11] = 0
let expected[12] = 0
let expected[13] = 1
let expected[14] = 0
let expected[15] = 1
let bit_errors = 0
let access = 0
* DOUT holds whatever the latch powered up with until the first read
meas tran dout_start find v(dout) at=$&t0
let previous = dout_start > half
let i = 0
repeat 16
  let t_read = t0 + (4 * i + 1) * tc
  let t_sample = t0 + (4 * i + 2.5) * tc
  let t_fall = t0 + (4 * i + 2) * tc
  meas tran t_half when v(readsyn)=$&half rise=1 td=$&t_read
  meas tran level find v(dout) at=$&t_sample
  let got = 0
  if level > half
    let got = 1
  end
  if got ne expected[i]
    let bit_errors = bit_errors + 1
  end
  if expected[i] > 0.5 & previous < 0.5
    meas tran t_out when v(dout)=$&half rise=1 td=$&t_half
    let delay = t_out - t_half
    if delay > access
      let access = delay
    end
  end
  if expected[i] < 0.5
    if previous > 0.5
      meas tran t_out when v(dout)=$&half fall=1 td=$&t_half
      let delay = t_out - t_half
      if delay > access
        let access = delay
      end
    end
  end
  let previous = expected[i]
  let i = i + 1
end
let t_end = t0 + 64 * tc
meas tran fg_one_end find v(fg0) at=$&t_end
meas tran fg_zero_end find v(fg2) at=$&t_end
let erased_level = v(level_erased)[0]
let programmed_level = v(level_programmed)[0]
let fg_one_drift_mv = 1000 * (fg_one_end - erased_level)
let fg_zero_drift_mv = 1000 * (fg_zero_end - programmed_level)
let access_ns = 1e9 * access
print bit_errors access_ns fg_one_drift_mv fg_zero_drift_mv
.endc
.end
