column read current: an erased cell through its select at the sense amplifier's trip
.include ../circuits/column.spice
.include ../circuits/sense_amp.spice
.param tr=10n ramp=50u
.param t1=1u t2={t1+ramp} t2h={t2+10u} t3={t2h+ramp} t4={t3+1u} t5={t4+ramp}

* SUPPLIES
vdd vdd 0 {vdd}

* CONTROLS
* With every row off, SBL ramps to VDD and is held there for the leakage. It then returns to 0, row 0 is
* read, and SBL ramps up again through the trip. The ramps take 50 us, so the column's own charging
* current is negligible beside the cell current.
vlow low 0 0
vhigh high 0 {vdd}
vsel esel 0 pwl(0 0 {t1} 0 {t1+tr} {vdd})
vseln eseln 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0)
vrwl0 erwl0 0 pwl(0 0 {t3} 0 {t3+tr} {vdd})
vsbl esbl 0 pwl(0 0 {t1} 0 {t2} {vdd} {t2h} {vdd} {t3} 0 {t4} 0 {t5} {vdd})
rsel esel csel 1k
rseln eseln cseln 1k
rsbl esbl sbl 1k
rpre high pre_n 1k
rreadsyn low readsyn 1k
rsl low sl 1k
rtg low tg 1k
rrwl0 erwl0 rwl0 1k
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

* COLUMN AND ITS LOAD
* The sense amplifier sits on SBL with precharge and ReadSyn off, so its clamp and decision inverter load
* the bitline and the inverter gives the trip point.
xcolumn vdd 0 sl tg csel cseln sbl_column cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 column
vcolumn sbl sbl_column 0
xsense vdd 0 sbl pre_n readsyn dout sense_amp
* other column selects and the SBL wire, estimate
csbl sbl 0 60f
* sequencer input, estimate
cdout dout 0 10f

* STORED DATA
* Every cell erased in standby, at the lowest erased level that the cell bench gave over the five corners
* at VPP 5.0 V. The unselected rows then leak the most.
.ic v(fg0)=0.98 v(fg1)=0.98 v(fg2)=0.98 v(fg3)=0.98 v(fg4)=0.98 v(fg5)=0.98 v(fg6)=0.98 v(fg7)=0.98
+ v(fg8)=0.98 v(fg9)=0.98 v(fg10)=0.98 v(fg11)=0.98 v(fg12)=0.98 v(fg13)=0.98 v(fg14)=0.98 v(fg15)=0.98

* TIMES
vt1 nt1 0 {t1}
vt2h nt2h 0 {t2h}
vt4 nt4 0 {t4}
vt5 nt5 0 {t5}

* Trapezoidal integration rings by a few nA from step to step on the ramps, which buries the leakage.
.option method=gear
.tran 20n {t5} 0 100n

.control
set num_threads=1
save v(sbl) v(xsense.decision) i(vcolumn) v(fg0) v(fg1) v(nt1) v(nt2h) v(nt4) v(nt5) v(vdd)
run
let t_off = v(nt1)[0]
let t_held = v(nt2h)[0]
let t_leak = t_held - 2u
let t_on = v(nt4)[0]
let t_end = v(nt5)[0] - 100n
let half = v(vdd)[0] / 2
meas tran t_trip when v(xsense.decision)=$&half fall=1 td=$&t_on
meas tran trip_v find v(sbl) at=$&t_trip
meas tran i_on find i(vcolumn) at=$&t_trip
meas tran i_off avg i(vcolumn) from=$&t_leak to=$&t_held
meas tran fg_start find v(fg0) at=$&t_off
meas tran fg_end find v(fg0) at=$&t_end
meas tran fg_unselected_end find v(fg1) at=$&t_end
let ion_na = 1e9 * i_on
let leak_pa = 1e12 * i_off
let fg_drift_mv = 1000 * (fg_end - fg_start)
let fg_unselected_drift_mv = 1000 * (fg_unselected_end - fg_start)
print ion_na leak_pa trip_v fg_start fg_drift_mv fg_unselected_drift_mv
.endc
.end
