sense margin cells: 64 cells of each state written and read as the macro does
.include ../circuits/column.spice
.include ../circuits/tunnel_column.spice
.include ../circuits/sense_amp.spice
.param te=50m tp=50m tr=2u vinh={vpp/2}
.param t1=100u t2={t1+te+200u} t3={t2+tp+200u}
.param tleak=3u tphase=1u trow={t3+tleak} tstop={trow+16*tphase}


* Previous state of each cell before the write: the '1' cells were '0' and the '0' cells were '1' through ten
* rewrites (cell_window at tt). The erase and the program converge to within 1 mV of the same level from either
* state, so the previous state is set by .ic rather than written.
.param fg_prior_one=-0.5 fg_prior_zero=1.28

* SUPPLIES
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* TRIP POINT
* The decision inverter of one sense amplifier closed on itself, with its branch off, sets the bitline voltage at
* which every current is taken.
xtrip vdd 0 trip pre_n readsyn_off trip_dout sense_amp
vtripshort trip xtrip.decision 0
eforce force 0 trip 0 1


* WRITE
* Four columns are written '1' and four '0', every row at once, under the selected row's conditions in the macro.
* Erase: CG at VSS, TG at VPP, SL at VSS. Program: CG at VPP, TG at VSS for '0' and at VINH for '1', SL at VDD from
* before CG rises until after it falls.
vcg ecg 0 pwl(0 0 {t2} 0 {t2+tr} {vpp} {t2+tp} {vpp} {t2+tp+tr} 0)
vtg_one etg_one 0 pwl(0 0 {t1} 0 {t1+tr} {vpp} {t1+te} {vpp} {t1+te+tr} 0 {t2} 0 {t2+tr} {vinh} {t2+tp} {vinh} {t2+tp+tr} 0)
vtg_zero etg_zero 0 pwl(0 0 {t1} 0 {t1+tr} {vpp} {t1+te} {vpp} {t1+te+tr} 0)
vsl esl 0 pwl(0 0 {t2-5u} 0 {t2-5u+tr} {vdd} {t2+tp+10u} {vdd} {t2+tp+10u+tr} 0)
rcg ecg cg 1k
rtg_one etg_one tg_one 1k
rtg_zero etg_zero tg_zero 1k
rsl esl sl 1k

* READ
* Every word line off for tleak (unselected leakage of each column), then rows 0 to 15 in turn.
vrwl0 erwl0 0 pwl(0 0 {trow+0*tphase} 0 {trow+0*tphase+10n} {vdd} {trow+1*tphase-100n} {vdd} {trow+1*tphase-90n} 0)
rrwl0 erwl0 rwl0 1k
vrwl1 erwl1 0 pwl(0 0 {trow+1*tphase} 0 {trow+1*tphase+10n} {vdd} {trow+2*tphase-100n} {vdd} {trow+2*tphase-90n} 0)
rrwl1 erwl1 rwl1 1k
vrwl2 erwl2 0 pwl(0 0 {trow+2*tphase} 0 {trow+2*tphase+10n} {vdd} {trow+3*tphase-100n} {vdd} {trow+3*tphase-90n} 0)
rrwl2 erwl2 rwl2 1k
vrwl3 erwl3 0 pwl(0 0 {trow+3*tphase} 0 {trow+3*tphase+10n} {vdd} {trow+4*tphase-100n} {vdd} {trow+4*tphase-90n} 0)
rrwl3 erwl3 rwl3 1k
vrwl4 erwl4 0 pwl(0 0 {trow+4*tphase} 0 {trow+4*tphase+10n} {vdd} {trow+5*tphase-100n} {vdd} {trow+5*tphase-90n} 0)
rrwl4 erwl4 rwl4 1k
vrwl5 erwl5 0 pwl(0 0 {trow+5*tphase} 0 {trow+5*tphase+10n} {vdd} {trow+6*tphase-100n} {vdd} {trow+6*tphase-90n} 0)
rrwl5 erwl5 rwl5 1k
vrwl6 erwl6 0 pwl(0 0 {trow+6*tphase} 0 {trow+6*tphase+10n} {vdd} {trow+7*tphase-100n} {vdd} {trow+7*tphase-90n} 0)
rrwl6 erwl6 rwl6 1k
vrwl7 erwl7 0 pwl(0 0 {trow+7*tphase} 0 {trow+7*tphase+10n} {vdd} {trow+8*tphase-100n} {vdd} {trow+8*tphase-90n} 0)
rrwl7 erwl7 rwl7 1k
vrwl8 erwl8 0 pwl(0 0 {trow+8*tphase} 0 {trow+8*tphase+10n} {vdd} {trow+9*tphase-100n} {vdd} {trow+9*tphase-90n} 0)
rrwl8 erwl8 rwl8 1k
vrwl9 erwl9 0 pwl(0 0 {trow+9*tphase} 0 {trow+9*tphase+10n} {vdd} {trow+10*tphase-100n} {vdd} {trow+10*tphase-90n} 0)
rrwl9 erwl9 rwl9 1k
vrwl10 erwl10 0 pwl(0 0 {trow+10*tphase} 0 {trow+10*tphase+10n} {vdd} {trow+11*tphase-100n} {vdd} {trow+11*tphase-90n} 0)
rrwl10 erwl10 rwl10 1k
vrwl11 erwl11 0 pwl(0 0 {trow+11*tphase} 0 {trow+11*tphase+10n} {vdd} {trow+12*tphase-100n} {vdd} {trow+12*tphase-90n} 0)
rrwl11 erwl11 rwl11 1k
vrwl12 erwl12 0 pwl(0 0 {trow+12*tphase} 0 {trow+12*tphase+10n} {vdd} {trow+13*tphase-100n} {vdd} {trow+13*tphase-90n} 0)
rrwl12 erwl12 rwl12 1k
vrwl13 erwl13 0 pwl(0 0 {trow+13*tphase} 0 {trow+13*tphase+10n} {vdd} {trow+14*tphase-100n} {vdd} {trow+14*tphase-90n} 0)
rrwl13 erwl13 rwl13 1k
vrwl14 erwl14 0 pwl(0 0 {trow+14*tphase} 0 {trow+14*tphase+10n} {vdd} {trow+15*tphase-100n} {vdd} {trow+15*tphase-90n} 0)
rrwl14 erwl14 rwl14 1k
vrwl15 erwl15 0 pwl(0 0 {trow+15*tphase} 0 {trow+15*tphase+10n} {vdd} {trow+16*tphase-100n} {vdd} {trow+16*tphase-90n} 0)
rrwl15 erwl15 rwl15 1k

rcsel high csel 1k
rcseln low cseln 1k
rtripread low readsyn_off 1k
rpre high pre_n 1k

* COLUMNS
xone0 vdd 0 sl tg_one csel cseln sbl_one0 cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
vone0 force sbl_one0 0
xone1 vdd 0 sl tg_one csel cseln sbl_one1 cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
vone1 force sbl_one1 0
xone2 vdd 0 sl tg_one csel cseln sbl_one2 cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
vone2 force sbl_one2 0
xone3 vdd 0 sl tg_one csel cseln sbl_one3 cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
vone3 force sbl_one3 0
xzero0 vdd 0 sl tg_zero csel cseln sbl_zero0 cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
vzero0 force sbl_zero0 0
xzero1 vdd 0 sl tg_zero csel cseln sbl_zero1 cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
vzero1 force sbl_zero1 0
xzero2 vdd 0 sl tg_zero csel cseln sbl_zero2 cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
vzero2 force sbl_zero2 0
xzero3 vdd 0 sl tg_zero csel cseln sbl_zero3 cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
vzero3 force sbl_zero3 0

* STORED CHARGE
.ic v(xone0.fg0)={fg_prior_one} v(xone0.fg1)={fg_prior_one} v(xone0.fg2)={fg_prior_one} v(xone0.fg3)={fg_prior_one} v(xone0.fg4)={fg_prior_one} v(xone0.fg5)={fg_prior_one} v(xone0.fg6)={fg_prior_one} v(xone0.fg7)={fg_prior_one}
.ic v(xone0.fg8)={fg_prior_one} v(xone0.fg9)={fg_prior_one} v(xone0.fg10)={fg_prior_one} v(xone0.fg11)={fg_prior_one} v(xone0.fg12)={fg_prior_one} v(xone0.fg13)={fg_prior_one} v(xone0.fg14)={fg_prior_one} v(xone0.fg15)={fg_prior_one}
.ic v(xone1.fg0)={fg_prior_one} v(xone1.fg1)={fg_prior_one} v(xone1.fg2)={fg_prior_one} v(xone1.fg3)={fg_prior_one} v(xone1.fg4)={fg_prior_one} v(xone1.fg5)={fg_prior_one} v(xone1.fg6)={fg_prior_one} v(xone1.fg7)={fg_prior_one}
.ic v(xone1.fg8)={fg_prior_one} v(xone1.fg9)={fg_prior_one} v(xone1.fg10)={fg_prior_one} v(xone1.fg11)={fg_prior_one} v(xone1.fg12)={fg_prior_one} v(xone1.fg13)={fg_prior_one} v(xone1.fg14)={fg_prior_one} v(xone1.fg15)={fg_prior_one}
.ic v(xone2.fg0)={fg_prior_one} v(xone2.fg1)={fg_prior_one} v(xone2.fg2)={fg_prior_one} v(xone2.fg3)={fg_prior_one} v(xone2.fg4)={fg_prior_one} v(xone2.fg5)={fg_prior_one} v(xone2.fg6)={fg_prior_one} v(xone2.fg7)={fg_prior_one}
.ic v(xone2.fg8)={fg_prior_one} v(xone2.fg9)={fg_prior_one} v(xone2.fg10)={fg_prior_one} v(xone2.fg11)={fg_prior_one} v(xone2.fg12)={fg_prior_one} v(xone2.fg13)={fg_prior_one} v(xone2.fg14)={fg_prior_one} v(xone2.fg15)={fg_prior_one}
.ic v(xone3.fg0)={fg_prior_one} v(xone3.fg1)={fg_prior_one} v(xone3.fg2)={fg_prior_one} v(xone3.fg3)={fg_prior_one} v(xone3.fg4)={fg_prior_one} v(xone3.fg5)={fg_prior_one} v(xone3.fg6)={fg_prior_one} v(xone3.fg7)={fg_prior_one}
.ic v(xone3.fg8)={fg_prior_one} v(xone3.fg9)={fg_prior_one} v(xone3.fg10)={fg_prior_one} v(xone3.fg11)={fg_prior_one} v(xone3.fg12)={fg_prior_one} v(xone3.fg13)={fg_prior_one} v(xone3.fg14)={fg_prior_one} v(xone3.fg15)={fg_prior_one}
.ic v(xzero0.fg0)={fg_prior_zero} v(xzero0.fg1)={fg_prior_zero} v(xzero0.fg2)={fg_prior_zero} v(xzero0.fg3)={fg_prior_zero} v(xzero0.fg4)={fg_prior_zero} v(xzero0.fg5)={fg_prior_zero} v(xzero0.fg6)={fg_prior_zero} v(xzero0.fg7)={fg_prior_zero}
.ic v(xzero0.fg8)={fg_prior_zero} v(xzero0.fg9)={fg_prior_zero} v(xzero0.fg10)={fg_prior_zero} v(xzero0.fg11)={fg_prior_zero} v(xzero0.fg12)={fg_prior_zero} v(xzero0.fg13)={fg_prior_zero} v(xzero0.fg14)={fg_prior_zero} v(xzero0.fg15)={fg_prior_zero}
.ic v(xzero1.fg0)={fg_prior_zero} v(xzero1.fg1)={fg_prior_zero} v(xzero1.fg2)={fg_prior_zero} v(xzero1.fg3)={fg_prior_zero} v(xzero1.fg4)={fg_prior_zero} v(xzero1.fg5)={fg_prior_zero} v(xzero1.fg6)={fg_prior_zero} v(xzero1.fg7)={fg_prior_zero}
.ic v(xzero1.fg8)={fg_prior_zero} v(xzero1.fg9)={fg_prior_zero} v(xzero1.fg10)={fg_prior_zero} v(xzero1.fg11)={fg_prior_zero} v(xzero1.fg12)={fg_prior_zero} v(xzero1.fg13)={fg_prior_zero} v(xzero1.fg14)={fg_prior_zero} v(xzero1.fg15)={fg_prior_zero}
.ic v(xzero2.fg0)={fg_prior_zero} v(xzero2.fg1)={fg_prior_zero} v(xzero2.fg2)={fg_prior_zero} v(xzero2.fg3)={fg_prior_zero} v(xzero2.fg4)={fg_prior_zero} v(xzero2.fg5)={fg_prior_zero} v(xzero2.fg6)={fg_prior_zero} v(xzero2.fg7)={fg_prior_zero}
.ic v(xzero2.fg8)={fg_prior_zero} v(xzero2.fg9)={fg_prior_zero} v(xzero2.fg10)={fg_prior_zero} v(xzero2.fg11)={fg_prior_zero} v(xzero2.fg12)={fg_prior_zero} v(xzero2.fg13)={fg_prior_zero} v(xzero2.fg14)={fg_prior_zero} v(xzero2.fg15)={fg_prior_zero}
.ic v(xzero3.fg0)={fg_prior_zero} v(xzero3.fg1)={fg_prior_zero} v(xzero3.fg2)={fg_prior_zero} v(xzero3.fg3)={fg_prior_zero} v(xzero3.fg4)={fg_prior_zero} v(xzero3.fg5)={fg_prior_zero} v(xzero3.fg6)={fg_prior_zero} v(xzero3.fg7)={fg_prior_zero}
.ic v(xzero3.fg8)={fg_prior_zero} v(xzero3.fg9)={fg_prior_zero} v(xzero3.fg10)={fg_prior_zero} v(xzero3.fg11)={fg_prior_zero} v(xzero3.fg12)={fg_prior_zero} v(xzero3.fg13)={fg_prior_zero} v(xzero3.fg14)={fg_prior_zero} v(xzero3.fg15)={fg_prior_zero}

* MEASUREMENT TIMES
vt3 nt3 0 {t3}
vtrow ntrow 0 {trow}
vtphase ntphase 0 {tphase}
* A breakpoint every 200 ns in the read, which the step grown over the write pulses would skip, so every averaging
* window holds time points. The corners sit 40 ns or more from the word-line edges, because a pulse source sets its
* next corner only from a time point on the last one, and a corner merged with a nearby breakpoint ends the grid.
* Slow, evenly spaced corners keep the steps after each breakpoint long: against 1 ns edges every 100 ns they cut
* the cells run from 76 to 54 s and moved no current by more than 2 ppm (fs, 1.95 V, 0 C, one sample).
vrelax relax 0 pwl(0 0 {t3-100u} 0 {t3-99u} 1)
vgrid grid 0 pulse(0 1 {t3+50n} 200n 200n 200n 800n)
rgrid grid 0 1meg

* The stored charge is a few fC and the late tunnelling current under 1 pA, so charge and current tolerances are
* tighter than the defaults through the write pulses. minbreak keeps the read's breakpoints after the resume.
.option chgtol=1e-17 abstol=1e-14 reltol=1e-4 method=gear minbreak=1p
.tran 1u {tstop} 0 500u

.control
set num_threads=1

* WRITE AND READ
* Nothing tunnels in the read, so the defaults return for it. At fs, 1.95 V, 0 C the currents agreed to six digits
* with a read at the write's tolerances, in half the time.
stop when v(relax) > 0.5
run
delete all
option chgtol=1e-14 abstol=1e-12
resume
let t3 = v(nt3)[0]
let trow = v(ntrow)[0]
let tphase = v(ntphase)[0]

* CURRENTS
* Each is the average over the last 400 ns of its phase, taken on the vectors because a time passed through $&
* keeps only seven digits (100 ns at 100 ms).
let ion = vector(64)
let izero = vector(64)
let leak = vector(4)
let leak_zero = vector(4)
let window = (time ge (trow - 1u)) * (time le trow)
let width = integ(window)
foreach c 0 1 2 3
  let charge = integ(window * i(vone$c))
  let leak[$c] = charge[length(charge) - 1] / width[length(width) - 1]
  let charge = integ(window * i(vzero$c))
  let leak_zero[$c] = charge[length(charge) - 1] / width[length(width) - 1]
end
let r = 0
while r < 16
  let window = (time ge (trow + (r + 1) * tphase - 500n)) * (time le (trow + (r + 1) * tphase - 100n))
  let width = integ(window)
  if width[length(width) - 1] <= 0
    echo "no time point in the window of row $&r"
    quit 1
  end
  foreach c 0 1 2 3
    let charge = integ(window * i(vone$c))
    let ion[4 * r + $c] = charge[length(charge) - 1] / width[length(width) - 1]
    let charge = integ(window * i(vzero$c))
    let izero[4 * r + $c] = charge[length(charge) - 1] / width[length(width) - 1] - 15 / 16 * leak_zero[$c]
  end
  let r = r + 1
end

* LEAKAGE AND ION
* The leakage that a '0' read must beat is that of 15 unselected erased cells, taken as 15/16 of the largest erased
* column with no row selected, plus the largest selected '0' cell, taken as its column's current less 15/16 of that
* column's current with no row selected. A selected '0' cell often draws less than it leaked unselected, so that
* difference is counted as zero, never as a credit. The reference pool run forms the ratios from these figures.
if vecmin(ion) <= 0
  echo "a cell current was not measured"
  quit 1
end
let zero_cell = vecmax(izero)
if zero_cell < 0
  let zero_cell = 0
end
let leak_total = 15 / 16 * vecmax(leak) + zero_cell
if leak_total <= 0
  echo "leakage not resolved"
  quit 1
end
let ion_na = 1e9 * vecmin(ion)
let ion_max_na = 1e9 * vecmax(ion)
let leak_column_pa = 1e12 * vecmax(leak)
let zero_cell_pa = 1e12 * zero_cell
let leak_total_pa = 1e12 * leak_total
* the operating point at the start, which the reference pool run finds again
let trip_v = v(trip)[0]
print ion_na ion_max_na leak_column_pa zero_cell_pa leak_total_pa trip_v

* STORED LEVELS
* The written levels at read entry and their drift to the end of the read, over every cell
let fg_one_min = 10
let fg_zero_max = -10
let drift_max_mv = 0
foreach c 0 1 2 3
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran fg_a find v(xone{$c}.fg{$row}) at=$&t3
    let fg_now = v(xone{$c}.fg{$row})
    let fg_b = fg_now[length(fg_now) - 1]
    if fg_a < fg_one_min
      let fg_one_min = fg_a
    end
    if abs(fg_b - fg_a) > drift_max_mv / 1000
      let drift_max_mv = 1000 * abs(fg_b - fg_a)
    end
    meas tran fg_a find v(xzero{$c}.fg{$row}) at=$&t3
    let fg_now = v(xzero{$c}.fg{$row})
    let fg_b = fg_now[length(fg_now) - 1]
    if fg_a > fg_zero_max
      let fg_zero_max = fg_a
    end
    if abs(fg_b - fg_a) > drift_max_mv / 1000
      let drift_max_mv = 1000 * abs(fg_b - fg_a)
    end
  end
end
print fg_one_min fg_zero_max drift_max_mv
.endc
.end
