sense margin: cell currents against the reference after the datasheet pulses
.include ../circuits/column.spice
.include ../circuits/sense_amp.spice
.model fnt fn_tunnel area=0.063e-12
.param te=50m tp=50m tr=2u vinh={vpp/2}
.param t1=100u t2={t1+te+200u} t3={t2+tp+200u}
.param ta={t3+3u} tb={ta+3u} tc={tb+3u}

* SUPPLIES
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* WRITE PULSES
* Erase every cell, then program row 0 to '0'. The sampled '1' cells are program-inhibited at
* VINH during that pulse, like the '1' bits of a written row.
vtgw etgw 0 pwl(0 0 {t1} 0 {t1+tr} {vpp} {t1+te} {vpp} {t1+te+tr} 0 {t2} 0 {t2+tr} {vinh} {t2+tp} {vinh} {t2+tp+tr} 0)
vtgc etgc 0 pwl(0 0 {t1} 0 {t1+tr} {vpp} {t1+te} {vpp} {t1+te+tr} 0)
vcgp ecgp 0 pwl(0 0 {t2} 0 {t2+tr} {vpp} {t2+tp} {vpp} {t2+tp+tr} 0)
rtgw etgw tgw 1k
rtgc etgc tgc 1k
rcgw ecgp cgw 1k
rcg0 ecgp cg0 1k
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

* READ CONTROLS
* Phase A (t3 to ta) leaves every row off, phase B reads row 0, phase C reads row 1.
vrwl erwl 0 pwl(0 0 {t3} 0 {t3+10n} {vdd})
vrwl0 erwl0 0 pwl(0 0 {ta} 0 {ta+10n} {vdd} {tb} {vdd} {tb+10n} 0)
vrwl1 erwl1 0 pwl(0 0 {tb} 0 {tb+10n} {vdd})
rrwl erwl rwlw 1k
rrwl0 erwl0 rwl0 1k
rrwl1 erwl1 rwl1 1k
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
rreadsyn erwl readsyn 1k
rtripread low readsyn_off 1k
rpre high pre_n 1k
rcsel high csel 1k
rcseln low cseln 1k

* TRIP POINT
* The decision inverter of one sense amplifier is closed on itself, with its branch off.
xtrip vdd 0 trip pre_n readsyn_off trip_dout sense_amp
vtripshort trip xtrip.decision 0
eforce force 0 trip 0 1

* COLUMN
* Row 0 is the selected '0' cell, rows 1 to 15 are erased and unselected.
xcolumn vdd 0 0 tgc csel cseln sbl cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 column
nt0 fg0 tgc fnt
nt1 fg1 tgc fnt
nt2 fg2 tgc fnt
nt3 fg3 tgc fnt
nt4 fg4 tgc fnt
nt5 fg5 tgc fnt
nt6 fg6 tgc fnt
nt7 fg7 tgc fnt
nt8 fg8 tgc fnt
nt9 fg9 tgc fnt
nt10 fg10 tgc fnt
nt11 fg11 tgc fnt
nt12 fg12 tgc fnt
nt13 fg13 tgc fnt
nt14 fg14 tgc fnt
nt15 fg15 tgc fnt
vcolumn force sbl 0

* SAMPLED '1' CELLS
* Separate instances, so each draws its own mismatch.
xon0 cgw tgw rwlw rbl_on0 fg_on0 0 0 bitcell
nton0 fg_on0 tgw fnt
von0 force rbl_on0 0
xon1 cgw tgw rwlw rbl_on1 fg_on1 0 0 bitcell
nton1 fg_on1 tgw fnt
von1 force rbl_on1 0
xon2 cgw tgw rwlw rbl_on2 fg_on2 0 0 bitcell
nton2 fg_on2 tgw fnt
von2 force rbl_on2 0

* SAMPLED REFERENCE BRANCHES
* The decision node is held low so both feedback switches are on.
xref0 vdd 0 sbl_ref0 pre_n readsyn dout_ref0 sense_amp
vref0 force sbl_ref0 0
vdecision0 xref0.decision 0 0
xref1 vdd 0 sbl_ref1 pre_n readsyn dout_ref1 sense_amp
vref1 force sbl_ref1 0
vdecision1 xref1.decision 0 0
xref2 vdd 0 sbl_ref2 pre_n readsyn dout_ref2 sense_amp
vref2 force sbl_ref2 0
vdecision2 xref2.decision 0 0

* STORED CHARGE
.ic v(fg0)=0 v(fg1)=0 v(fg2)=0 v(fg3)=0 v(fg4)=0 v(fg5)=0 v(fg6)=0 v(fg7)=0 v(fg8)=0 v(fg9)=0
+ v(fg10)=0 v(fg11)=0 v(fg12)=0 v(fg13)=0 v(fg14)=0 v(fg15)=0 v(fg_on0)=0 v(fg_on1)=0 v(fg_on2)=0

.option chgtol=1e-18 abstol=1e-15 reltol=1e-4

* MEASUREMENT TIMES
vt3 nt3 0 {t3}
vta nta 0 {ta}
vtb ntb 0 {tb}
vtc ntc 0 {tc}
* forces time points in the read phases, which the write pulses would otherwise step over
vgrid grid 0 pwl(0 0 {t3} 0 {t3+100n} 1 {t3+200n} 0 {t3+300n} 1 {t3+400n} 0 {t3+500n} 1 {t3+600n} 0 {t3+700n} 1 {t3+800n} 0 {t3+900n} 1 {t3+1000n} 0 {t3+1100n} 1 {t3+1200n} 0 {t3+1300n} 1 {t3+1400n} 0 {t3+1500n} 1 {t3+1600n} 0 {t3+1700n} 1 {t3+1800n} 0 {t3+1900n} 1 {t3+2000n} 0 {t3+2100n} 1 {t3+2200n} 0 {t3+2300n} 1 {t3+2400n} 0 {t3+2500n} 1 {t3+2600n} 0 {t3+2700n} 1 {t3+2800n} 0 {t3+2900n} 1 {t3+3000n} 0 {t3+3100n} 1 {t3+3200n} 0 {t3+3300n} 1 {t3+3400n} 0 {t3+3500n} 1 {t3+3600n} 0 {t3+3700n} 1 {t3+3800n} 0 {t3+3900n} 1 {t3+4000n} 0 {t3+4100n} 1 {t3+4200n} 0 {t3+4300n} 1 {t3+4400n} 0 {t3+4500n} 1 {t3+4600n} 0 {t3+4700n} 1 {t3+4800n} 0 {t3+4900n} 1 {t3+5000n} 0 {t3+5100n} 1 {t3+5200n} 0 {t3+5300n} 1 {t3+5400n} 0 {t3+5500n} 1 {t3+5600n} 0 {t3+5700n} 1 {t3+5800n} 0 {t3+5900n} 1 {t3+6000n} 0 {t3+6100n} 1 {t3+6200n} 0 {t3+6300n} 1 {t3+6400n} 0 {t3+6500n} 1 {t3+6600n} 0 {t3+6700n} 1 {t3+6800n} 0 {t3+6900n} 1 {t3+7000n} 0 {t3+7100n} 1 {t3+7200n} 0 {t3+7300n} 1 {t3+7400n} 0 {t3+7500n} 1 {t3+7600n} 0 {t3+7700n} 1 {t3+7800n} 0 {t3+7900n} 1 {t3+8000n} 0 {t3+8100n} 1 {t3+8200n} 0 {t3+8300n} 1 {t3+8400n} 0 {t3+8500n} 1 {t3+8600n} 0 {t3+8700n} 1 {t3+8800n} 0 {t3+8900n} 1 {t3+9000n} 0)
rgrid grid 0 1meg

.tran 1u {tc+100n} 0 500u

.control
set num_threads=1
run
let t3 = v(nt3)[0]
let ta = v(nta)[0]
let tb = v(ntb)[0]
let tc = v(ntc)[0]
let a0 = ta - 1u
let b0 = tb - 1u
let c0 = tc - 1u
meas tran trip_v avg v(trip) from=$&c0 to=$&tc
meas tran fg_one find v(fg_on0) at=$&t3
meas tran fg_one_end find v(fg_on0) at=$&tc
meas tran fg_zero find v(fg0) at=$&t3
meas tran fg_zero_end find v(fg0) at=$&tc
meas tran fg_unselected find v(fg1) at=$&t3
meas tran i_off avg i(vcolumn) from=$&a0 to=$&ta
meas tran i_zero avg i(vcolumn) from=$&b0 to=$&tb
meas tran i_column_one avg i(vcolumn) from=$&c0 to=$&tc
let ion = vector(4)
let iref = vector(3)
meas tran ion0 avg i(von0) from=$&c0 to=$&tc
let ion[0] = ion0
meas tran iref0 avg i(vref0) from=$&c0 to=$&tc
let iref[0] = -iref0
meas tran ion1 avg i(von1) from=$&c0 to=$&tc
let ion[1] = ion1
meas tran iref1 avg i(vref1) from=$&c0 to=$&tc
let iref[1] = -iref1
meas tran ion2 avg i(von2) from=$&c0 to=$&tc
let ion[2] = ion2
meas tran iref2 avg i(vref2) from=$&c0 to=$&tc
let iref[2] = -iref2
let ion[3] = i_column_one - i_off
let ion_min = vecmin(ion)
let ion_max = vecmax(ion)
let iref_min = vecmin(iref)
let iref_max = vecmax(iref)
let leak = i_off
let i0 = i_zero - i_off
let leak_total = i_zero
if leak_total <= 0
  echo "leakage not resolved"
  quit 1
end
let ratio_on = ion_min / iref_max
let ratio_off = iref_min / leak_total
let sense_ratio = ratio_on
if ratio_off < ratio_on
  let sense_ratio = ratio_off
end
let ion_na = 1e9 * ion_min
let ion_max_na = 1e9 * ion_max
let iref_na = 1e9 * iref_max
let iref_min_na = 1e9 * iref_min
let leak_pa = 1e12 * leak
let i0_pa = 1e12 * i0
let fg_one_drift_mv = 1000 * (fg_one_end - fg_one)
let fg_zero_drift_mv = 1000 * (fg_zero_end - fg_zero)
print sense_ratio ratio_on ratio_off ion_na ion_max_na iref_na iref_min_na leak_pa i0_pa trip_v
print fg_one fg_zero fg_unselected fg_one_drift_mv fg_zero_drift_mv
.endc
.end
