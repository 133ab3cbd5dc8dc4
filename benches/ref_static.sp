reference branch current after a '1' resolves
.include ../circuits/column.spice
.include ../circuits/sense_amp.spice
.param tc=390.625n tr=1n t0=200n
.param t1={t0+tc} t2={t0+2*tc}

* SUPPLIES
vdd vdd 0 {vdd}
vsa vdd_sa 0 {vdd}

* CONTROLS
vlow low 0 0
vhigh high 0 {vdd}
vpre epre 0 pwl(0 0 {t1} 0 {t1+tr} {vdd})
vread eread 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
* clears the latch to 0 before the read
vclear eclear 0 pwl(0 {vdd} {t0} {vdd} {t0+tr} 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
rpre epre pre_n 1k
rreadsyn eclear readsyn 1k
rrwl0 eread rwl0 1k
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
rrwl1 low rwl1 1k
rrwl2 low rwl2 1k
rrwl3 low rwl3 1k
rrwl4 low rwl4 1k
rrwl5 low rwl5 1k
rrwl6 low rwl6 1k
rrwl7 low rwl7 1k
rrwl8 low rwl8 1k
rrwl9 low rwl9 1k
rrwl10 low rwl10 1k
rrwl11 low rwl11 1k
rrwl12 low rwl12 1k
rrwl13 low rwl13 1k
rrwl14 low rwl14 1k
rrwl15 low rwl15 1k

* COLUMN AND SENSE AMPLIFIER
xcolumn vdd 0 0 tg csel cseln sbl cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 column
xsense vdd_sa 0 sbl pre_n readsyn dout sense_amp
* other column selects and the SBL wire, estimate
csbl sbl 0 60f
* sequencer input, estimate
cdout dout 0 10f

* STORED DATA
* Lowest erased level after ten writes over the corners (cell_window), set in standby. Row 0 is read; the others
* are erased too, the state that leaks most.
.param erased=0.990
.ic v(fg0)={erased} v(fg1)={erased} v(fg2)={erased} v(fg3)={erased} v(fg4)={erased} v(fg5)={erased} v(fg6)={erased}
+ v(fg7)={erased} v(fg8)={erased} v(fg9)={erased} v(fg10)={erased} v(fg11)={erased} v(fg12)={erased} v(fg13)={erased}
+ v(fg14)={erased} v(fg15)={erased}

* TIMES
vt1 nt1 0 {t1}
vt2 nt2 0 {t2}

.tran 0.2n {t2+50n}

.control
set num_threads=1
run
let t_read = v(nt1)[0]
let t_fall = v(nt2)[0]
let half = v(vdd)[0] / 2
meas tran t_dout when v(dout)=$&half rise=1 td=$&t_read
meas tran dout_before find v(dout) at=$&t_read
meas tran fg_start find v(fg0) at=1n
meas tran fg_end find v(fg0) at=$&t_fall
* Average over a window, because trapezoidal integration rings in the instantaneous supply current.
if dout_before > half
  echo "DOUT was not cleared before the read"
  quit 1
end
let t_from = t_dout + 50n
let t_to = t_fall - 20n
if t_to - t_from < 50n
  echo "DOUT rose too late to leave a 50 ns window before ReadSyn falls"
  quit 1
end
meas tran isupply avg i(vsa) from=$&t_from to=$&t_to
let iref_na = -1e9 * isupply
let access_ns = 1e9 * (t_dout - t_read)
let fg_drift_mv = 1000 * (fg_end - fg_start)
print iref_na access_ns fg_start fg_drift_mv
.endc
.end
