row driver: erase and program of row 3, read with RWL pulses, read with VPP off
.include ../circuits/power_hold.spice
.include ../circuits/row_driver.spice

.param tend=360u

* SUPPLIES
* Each block has its own sources so that its static current can be read alone.
vpp_row vpp_r 0 pwl(0 0 10u {vpp} 300u {vpp} 310u 0 {tend} 0)
vpp_hold vpp_h 0 pwl(0 0 10u {vpp} 300u {vpp} 310u 0 {tend} 0)
vdd_row vdd_r 0 pwl(0 0 10u 0 20u {vdd})
vdd_hold vdd_h 0 pwl(0 0 10u 0 20u {vdd})

* MODE: standby, erase, standby, program, standby, read, read with VPP off
vmode1 mode1_src 0 pwl(0 0 10u 0 20u 0 50u 0 50.005u {vdd} 100u {vdd} 100.005u 0 150u 0 150.005u {vdd}
+ 200u {vdd} 200.005u 0)
vmode0 mode0_src 0 pwl(0 0 150u 0 150.005u {vdd} 200u {vdd} 200.005u 0 250u 0 250.005u {vdd})
rmode1 mode1_src mode1 1k
rmode0 mode0_src mode0 1k

* ADDRESS: row 3
va0 a0_src 0 pwl(0 0 10u 0 20u {vdd})
va1 a1_src 0 pwl(0 0 10u 0 20u {vdd})
ra0 a0_src a_row0 1k
ra1 a1_src a_row1 1k
ra2 a_row2 0 1k
ra3 a_row3 0 1k

* RWL ENABLE: one 390 ns pulse every 1.5625 us, in read with VPP on and off
ven en_src 0 pwl(0 0 260u 0 260.002u {vdd} 260.392u {vdd} 260.394u 0 261.562u 0 261.564u {vdd} 261.954u {vdd} 
+ 261.957u 0 263.125u 0 263.127u {vdd} 263.517u {vdd} 263.519u 0 264.688u 0 264.689u {vdd} 265.079u {vdd} 
+ 265.082u 0 266.25u 0 266.252u {vdd} 266.642u {vdd} 266.644u 0 267.812u 0 267.814u {vdd} 268.204u {vdd} 
+ 268.207u 0 269.375u 0 269.377u {vdd} 269.767u {vdd} 269.769u 0 270.937u 0 270.939u {vdd} 271.329u {vdd} 
+ 271.332u 0 330u 0 330.002u {vdd} 330.392u {vdd} 330.394u 0 331.562u 0 331.564u {vdd} 331.954u {vdd} 
+ 331.957u 0 333.125u 0 333.127u {vdd} 333.517u {vdd} 333.519u 0 334.688u 0 334.69u {vdd} 335.079u {vdd} 
+ 335.082u 0 336.25u 0 336.252u {vdd} 336.642u {vdd} 336.644u 0 337.812u 0 337.815u {vdd} 338.204u {vdd} 
+ 338.207u 0 339.375u 0 339.377u {vdd} 339.767u {vdd} 339.769u 0 340.938u 0 340.939u {vdd} 341.329u {vdd} 
+ 341.332u 0)
ren en_src rwl_en 1k

xhold vdd_h 0 vpp_h mode1 mode0 erase program hold sl busy_n power_hold
xrow vdd_r 0 vpp_r a_row3 a_row2 a_row1 a_row0 erase program hold rwl_en
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 busy_n row_driver

* LOADS
* CG: 16 cells at 8.7 fF plus wire, estimate; RWL: 16 cells at 1 fF plus wire, estimate
ccg0 cg0 0 200f
ccg1 cg1 0 200f
ccg2 cg2 0 200f
ccg3 cg3 0 200f
ccg4 cg4 0 200f
ccg5 cg5 0 200f
ccg6 cg6 0 200f
ccg7 cg7 0 200f
ccg8 cg8 0 200f
ccg9 cg9 0 200f
ccg10 cg10 0 200f
ccg11 cg11 0 200f
ccg12 cg12 0 200f
ccg13 cg13 0 200f
ccg14 cg14 0 200f
ccg15 cg15 0 200f
crwl0 rwl0 0 40f
crwl1 rwl1 0 40f
crwl2 rwl2 0 40f
crwl3 rwl3 0 40f
crwl4 rwl4 0 40f
crwl5 rwl5 0 40f
crwl6 rwl6 0 40f
crwl7 rwl7 0 40f
crwl8 rwl8 0 40f
crwl9 rwl9 0 40f
crwl10 rwl10 0 40f
crwl11 rwl11 0 40f
crwl12 rwl12 0 40f
crwl13 rwl13 0 40f
crwl14 rwl14 0 40f
crwl15 rwl15 0 40f
* wire estimate: hold and mode lines across the macro
chold hold 0 100f

.tran 20n {tend} 0 200n

.control
set num_threads=1
save v(cg3) v(cg5) v(cg0) v(cg15) v(rwl3) v(rwl5) v(rwl0) v(xrow.rail) v(hold) v(erase) v(program) v(mode1) v(mode0) v(rwl_en)
+ i(vdd_row) i(vpp_row) i(vdd_hold) i(vpp_hold) v(vpp_r)
run

* power-up and standby
meas tran cg3_powerup_max max v(cg3) from=0 to=45u
meas tran cg5_powerup_max max v(cg5) from=0 to=45u
meas tran cg3_standby find v(cg3) at=45u
meas tran cg5_standby find v(cg5) at=45u

* erase row 3
meas tran cg3_erase find v(cg3) at=95u
meas tran cg5_erase find v(cg5) at=95u
meas tran cg0_erase find v(cg0) at=95u
meas tran vcgi find v(xrow.rail) at=95u
meas tran vpp_now find v(vpp_r) at=95u
* The inhibit rail sits two diode drops below VPP, so the edge is taken at 90 % of its level.
let inhibit_edge = 0.9 * vcgi
meas tran t_erase_on trig v(mode1) val=0.5 rise=1 targ v(cg5) val=$&inhibit_edge td=49u rise=1
meas tran t_erase_off trig v(mode1) val=0.5 fall=1 targ v(cg5) val=0.1 td=99u fall=1
meas tran cg3_erase_max max v(cg3) from=50u to=100u

* program row 3
meas tran cg3_program find v(cg3) at=195u
meas tran cg5_program find v(cg5) at=195u
meas tran rail_program find v(xrow.rail) at=195u
meas tran t_program_on trig v(mode1) val=0.5 rise=2 targ v(cg3) val=4.75 td=149u rise=1
meas tran t_program_off trig v(mode1) val=0.5 fall=2 targ v(cg3) val=0.1 td=199u fall=1
meas tran cg5_program_max max v(cg5) from=150u to=200u

* standby after the writes
meas tran cg3_standby2 find v(cg3) at=245u

* read, VPP on
meas tran cg3_read_max max v(cg3) from=255u to=300u
meas tran cg3_read_min min v(cg3) from=255u to=300u
meas tran cg5_read_max max v(cg5) from=255u to=300u
meas tran rwl3_read max v(rwl3) from=260u to=262u
meas tran rwl5_read max v(rwl5) from=255u to=300u
meas tran rwl3_between find v(rwl3) at=261.2u
meas tran t_rwl_rise trig v(rwl_en) val=0.9 rise=1 targ v(rwl3) val=0.9 td=259u rise=1

* read, VPP off
meas tran cg3_vpp_off_max max v(cg3) from=315u to=360u
meas tran cg3_vpp_off_min min v(cg3) from=315u to=360u
meas tran cg5_vpp_off_max max v(cg5) from=315u to=360u
meas tran cg15_vpp_off_max max v(cg15) from=315u to=360u
meas tran rwl3_vpp_off max v(rwl3) from=330u to=332u
meas tran rwl0_vpp_off max v(rwl0) from=315u to=360u

* RWL during writes must stay low
meas tran rwl3_write_max max v(rwl3) from=50u to=200u

* static current, standby and read with VPP on (no RWL pulse in the window), read with VPP off
meas tran idd_row_standby avg i(vdd_row) from=220u to=250u
meas tran ipp_row_standby avg i(vpp_row) from=220u to=250u
meas tran idd_hold_standby avg i(vdd_hold) from=220u to=250u
meas tran ipp_hold_standby avg i(vpp_hold) from=220u to=250u
meas tran idd_row_read avg i(vdd_row) from=285u to=300u
meas tran ipp_row_read avg i(vpp_row) from=285u to=300u
meas tran idd_row_vpp_off avg i(vdd_row) from=345u to=360u
meas tran ipp_row_vpp_off avg i(vpp_row) from=345u to=360u

let vcgi_drop = vpp_now - vcgi
let row_standby_na = -1e9 * (idd_row_standby + ipp_row_standby)
let row_read_na = -1e9 * (idd_row_read + ipp_row_read)
let row_read_ipp_na = -1e9 * ipp_row_read
let row_read_vpp_off_na = -1e9 * (idd_row_vpp_off + ipp_row_vpp_off)
let hold_standby_na = -1e9 * (idd_hold_standby + ipp_hold_standby)
let t_erase_on_ns = 1e9 * t_erase_on
let t_erase_off_ns = 1e9 * t_erase_off
let t_program_on_ns = 1e9 * t_program_on
let t_program_off_ns = 1e9 * t_program_off
let t_rwl_rise_ns = 1e9 * t_rwl_rise
print vcgi_drop row_standby_na row_read_na row_read_ipp_na row_read_vpp_off_na hold_standby_na
print t_erase_on_ns t_erase_off_ns t_program_on_ns t_program_off_ns t_rwl_rise_ns
.endc
.end
