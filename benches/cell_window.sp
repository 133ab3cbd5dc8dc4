cell window: erase, program and inhibit of one bit cell against time
.include ../circuits/bitcell.spice
.model fnt fn_tunnel area=0.063e-12
.param te=50m tp=50m tr=2u
.param t1=100u t2={t1+te+200u} t3={t2+tp+200u} t4={t3+te+200u} t5={t4+tp+200u}
.param s2={t2-100u} s3={t3-100u} s4={t4-100u} s5={t5+tp+250u} tstop={t5+tp+300u}

* CELLS AT ONE PROGRAMMING VOLTAGE
* a: erase then program, twice
* b: erase then program-inhibit at VINH, twice
* c: erase four times
* d: erase-inhibited row, CG one diode drop below VPP, under the same four erases
.subckt window_set vw=5 vdiode=0.8
.param vinh={vw/2}
xa cga tga 0 0 fga 0 0 bitcell
na fga tga fnt
xb cga tgb 0 0 fgb 0 0 bitcell
nb fgb tgb fnt
xc 0 tgc 0 0 fgc 0 0 bitcell
nc fgc tgc fnt
xd cgd tgc 0 0 fgd 0 0 bitcell
nd fgd tgc fnt

vcg ecg 0 pwl(0 0 {t2} 0 {t2+tr} {vw} {t2+tp} {vw} {t2+tp+tr} 0 {t4} 0 {t4+tr} {vw} {t4+tp} {vw} {t4+tp+tr} 0)
vtg etg 0 pwl(0 0 {t1} 0 {t1+tr} {vw} {t1+te} {vw} {t1+te+tr} 0 {t3} 0 {t3+tr} {vw} {t3+te} {vw} {t3+te+tr} 0)
vtgb etgb 0 pwl(0 0 {t1} 0 {t1+tr} {vw} {t1+te} {vw} {t1+te+tr} 0 {t2} 0 {t2+tr} {vinh} {t2+tp} {vinh} {t2+tp+tr} 0
+ {t3} 0 {t3+tr} {vw} {t3+te} {vw} {t3+te+tr} 0 {t4} 0 {t4+tr} {vinh} {t4+tp} {vinh} {t4+tp+tr} 0)
vcyc cyc 0 pwl(0 0 {t1} 0 {t1+tr} {vw} {t1+te} {vw} {t1+te+tr} 0 {t2} 0 {t2+tr} {vw} {t2+te} {vw} {t2+te+tr} 0
+ {t3} 0 {t3+tr} {vw} {t3+te} {vw} {t3+te+tr} 0 {t4} 0 {t4+tr} {vw} {t4+te} {vw} {t4+te+tr} 0)
vdcg dcg 0 pwl(0 0 {t1} 0 {t1+tr} {vw-vdiode} {t1+te} {vw-vdiode} {t1+te+tr} 0 {t2} 0 {t2+tr} {vw-vdiode} {t2+te} {vw-vdiode} {t2+te+tr} 0
+ {t3} 0 {t3+tr} {vw-vdiode} {t3+te} {vw-vdiode} {t3+te+tr} 0 {t4} 0 {t4+tr} {vw-vdiode} {t4+te} {vw-vdiode} {t4+te+tr} 0)
r1 ecg cga 1k
r2 etg tga 1k
r3 etgb tgb 1k
r4 cyc tgc 1k
r5 dcg cgd 1k
.ic v(fga)=0 v(fgb)=0 v(fgc)=0 v(fgd)=0
.ends window_set

x475 window_set vw=4.75
x500 window_set vw={vpp}
x525 window_set vw=5.25

.option chgtol=1e-18 abstol=1e-15 reltol=1e-4

* MEASUREMENT TIMES
vs2 ns2 0 {s2}
vs4 ns4 0 {s4}
vs5 ns5 0 {s5}

.tran 1u {tstop} 0 20u

.control
set num_threads=1
run
let s2 = v(ns2)[0]
let s4 = v(ns4)[0]
let s5 = v(ns5)[0]

meas tran erased_4v75 find v(x475.fga) at=$&s4
meas tran programmed_4v75 find v(x475.fga) at=$&s5
meas tran erased find v(x500.fga) at=$&s4
meas tran programmed find v(x500.fga) at=$&s5
meas tran erased_5v25 find v(x525.fga) at=$&s4
meas tran programmed_5v25 find v(x525.fga) at=$&s5
meas tran inhibit_before find v(x500.fgb) at=$&s4
meas tran inhibit_after find v(x500.fgb) at=$&s5
meas tran creep_first find v(x500.fgc) at=$&s2
meas tran creep_fourth find v(x500.fgc) at=$&s5
meas tran erase_inhibit_fg_max max v(x500.fgd)
meas tran erase_inhibit_fg_max_5v25 max v(x525.fgd)
meas tran erase_inhibit_end find v(x500.fgd) at=$&s5
meas tran program_inhibit_fg_max max v(x500.fgb)
meas tran program_inhibit_fg_max_5v25 max v(x525.fgb)
meas tran fg_start find v(x500.fga) at=50u

let window_4v75 = erased_4v75 - programmed_4v75
let window = erased - programmed
let centre = (erased + programmed) / 2
let window_5v25 = erased_5v25 - programmed_5v25
let inhibit_disturb_mv = 1000 * (inhibit_before - inhibit_after)
let erase_creep_mv = 1000 * (creep_fourth - creep_first)
let erase_inhibit_shift_mv = 1000 * erase_inhibit_end
print window_4v75 window centre window_5v25 inhibit_disturb_mv erase_creep_mv erase_inhibit_shift_mv
.endc
.end
