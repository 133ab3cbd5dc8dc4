column driver: erase, program of 0xA5C3 with DIN changed during program, read, read with VPP off
.include ../circuits/power_hold.spice
.include ../circuits/column_driver.spice

.param tend=360u

* SUPPLIES
* Each block has its own sources so that its static current can be read alone.
vpp_column vpp_c 0 pwl(0 0 10u {vpp} 300u {vpp} 310u 0 {tend} 0)
vpp_hold vpp_h 0 pwl(0 0 10u {vpp} 300u {vpp} 310u 0 {tend} 0)
vdd_column vdd_c 0 pwl(0 0 10u 0 20u {vdd})
vdd_hold vdd_h 0 pwl(0 0 10u 0 20u {vdd})

* MODE: standby, erase, standby, program, standby, read, read with VPP off
vmode1 mode1_src 0 pwl(0 0 10u 0 20u 0 50u 0 50.005u {vdd} 100u {vdd} 100.005u 0 150u 0 150.005u {vdd}
+ 200u {vdd} 200.005u 0)
vmode0 mode0_src 0 pwl(0 0 150u 0 150.005u {vdd} 200u {vdd} 200.005u 0 250u 0 250.005u {vdd})
rmode1 mode1_src mode1 1k
rmode0 mode0_src mode0 1k

* ADDRESS: column 5, then column 10 from 280 us
va0 a0_src 0 pwl(0 0 10u 0 20u {vdd} 280u {vdd} 280.005u 0)
va1 a1_src 0 pwl(0 0 280u 0 280.005u {vdd})
va2 a2_src 0 pwl(0 0 10u 0 20u {vdd} 280u {vdd} 280.005u 0)
va3 a3_src 0 pwl(0 0 280u 0 280.005u {vdd})
ra0 a0_src a_col0 1k
ra1 a1_src a_col1 1k
ra2 a2_src a_col2 1k
ra3 a3_src a_col3 1k

* DATA: 0xA5C3, its complement from 175 us (inside program), 0xA5C3 again from 240 us
vdin15 din15_src 0 pwl(0 0 10u 0 20u {vdd} 175u {vdd} 175.005u 0 240u 0 240.005u {vdd})
rdin15 din15_src din15 1k
vdin14 din14_src 0 pwl(0 0 10u 0 20u 0 175u 0 175.005u {vdd} 240u {vdd} 240.005u 0)
rdin14 din14_src din14 1k
vdin13 din13_src 0 pwl(0 0 10u 0 20u {vdd} 175u {vdd} 175.005u 0 240u 0 240.005u {vdd})
rdin13 din13_src din13 1k
vdin12 din12_src 0 pwl(0 0 10u 0 20u 0 175u 0 175.005u {vdd} 240u {vdd} 240.005u 0)
rdin12 din12_src din12 1k
vdin11 din11_src 0 pwl(0 0 10u 0 20u 0 175u 0 175.005u {vdd} 240u {vdd} 240.005u 0)
rdin11 din11_src din11 1k
vdin10 din10_src 0 pwl(0 0 10u 0 20u {vdd} 175u {vdd} 175.005u 0 240u 0 240.005u {vdd})
rdin10 din10_src din10 1k
vdin9 din9_src 0 pwl(0 0 10u 0 20u 0 175u 0 175.005u {vdd} 240u {vdd} 240.005u 0)
rdin9 din9_src din9 1k
vdin8 din8_src 0 pwl(0 0 10u 0 20u {vdd} 175u {vdd} 175.005u 0 240u 0 240.005u {vdd})
rdin8 din8_src din8 1k
vdin7 din7_src 0 pwl(0 0 10u 0 20u {vdd} 175u {vdd} 175.005u 0 240u 0 240.005u {vdd})
rdin7 din7_src din7 1k
vdin6 din6_src 0 pwl(0 0 10u 0 20u {vdd} 175u {vdd} 175.005u 0 240u 0 240.005u {vdd})
rdin6 din6_src din6 1k
vdin5 din5_src 0 pwl(0 0 10u 0 20u 0 175u 0 175.005u {vdd} 240u {vdd} 240.005u 0)
rdin5 din5_src din5 1k
vdin4 din4_src 0 pwl(0 0 10u 0 20u 0 175u 0 175.005u {vdd} 240u {vdd} 240.005u 0)
rdin4 din4_src din4 1k
vdin3 din3_src 0 pwl(0 0 10u 0 20u 0 175u 0 175.005u {vdd} 240u {vdd} 240.005u 0)
rdin3 din3_src din3 1k
vdin2 din2_src 0 pwl(0 0 10u 0 20u 0 175u 0 175.005u {vdd} 240u {vdd} 240.005u 0)
rdin2 din2_src din2 1k
vdin1 din1_src 0 pwl(0 0 10u 0 20u {vdd} 175u {vdd} 175.005u 0 240u 0 240.005u {vdd})
rdin1 din1_src din1 1k
vdin0 din0_src 0 pwl(0 0 10u 0 20u {vdd} 175u {vdd} 175.005u 0 240u 0 240.005u {vdd})
rdin0 din0_src din0 1k

xhold vdd_h 0 vpp_h mode1 mode0 erase program hold sl busy_n power_hold
xcolumn vdd_c 0 vpp_c a_col3 a_col2 a_col1 a_col0 erase program hold
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ tg15 tg14 tg13 tg12 tg11 tg10 tg9 tg8 tg7 tg6 tg5 tg4 tg3 tg2 tg1 tg0
+ csel15 csel14 csel13 csel12 csel11 csel10 csel9 csel8 csel7 csel6 csel5 csel4 csel3 csel2 csel1 csel0
+ cseln15 cseln14 cseln13 cseln12 cseln11 cseln10 cseln9 cseln8 cseln7 cseln6 cseln5 cseln4 cseln3 cseln2 cseln1 cseln0
+ busy_n column_driver

* LOADS
* TG: 16 tunnel capacitors at 0.6 fF plus wire, estimate; select lines: switch gates plus wire, estimate
ctg0 tg0 0 60f
ctg1 tg1 0 60f
ctg2 tg2 0 60f
ctg3 tg3 0 60f
ctg4 tg4 0 60f
ctg5 tg5 0 60f
ctg6 tg6 0 60f
ctg7 tg7 0 60f
ctg8 tg8 0 60f
ctg9 tg9 0 60f
ctg10 tg10 0 60f
ctg11 tg11 0 60f
ctg12 tg12 0 60f
ctg13 tg13 0 60f
ctg14 tg14 0 60f
ctg15 tg15 0 60f
ccsel0 csel0 0 10f
ccseln0 cseln0 0 10f
ccsel1 csel1 0 10f
ccseln1 cseln1 0 10f
ccsel2 csel2 0 10f
ccseln2 cseln2 0 10f
ccsel3 csel3 0 10f
ccseln3 cseln3 0 10f
ccsel4 csel4 0 10f
ccseln4 cseln4 0 10f
ccsel5 csel5 0 10f
ccseln5 cseln5 0 10f
ccsel6 csel6 0 10f
ccseln6 cseln6 0 10f
ccsel7 csel7 0 10f
ccseln7 cseln7 0 10f
ccsel8 csel8 0 10f
ccseln8 cseln8 0 10f
ccsel9 csel9 0 10f
ccseln9 cseln9 0 10f
ccsel10 csel10 0 10f
ccseln10 cseln10 0 10f
ccsel11 csel11 0 10f
ccseln11 cseln11 0 10f
ccsel12 csel12 0 10f
ccseln12 cseln12 0 10f
ccsel13 csel13 0 10f
ccseln13 cseln13 0 10f
ccsel14 csel14 0 10f
ccseln14 cseln14 0 10f
ccsel15 csel15 0 10f
ccseln15 cseln15 0 10f
* wire estimate: hold and mode lines across the macro
chold hold 0 100f

* Trapezoidal integration flipped a data latch within one 1.7 ns step as program rose at ff, 1.4 V, 0 C
.option method=gear
.tran 20n {tend} 0 200n

.control
set num_threads=1
save v(tg0) v(tg2) v(tg15) v(tg14) v(tg5) v(xcolumn.rail) v(csel5) v(csel10) v(csel0) v(cseln5) v(cseln10)
+ v(mode1) v(mode0) v(hold) v(vpp_c) i(vdd_column) i(vpp_column) i(vdd_hold) i(vpp_hold)
run

* bits: din0 = 1, din2 = 0, din15 = 1, din14 = 0

* power-up and standby
meas tran tg0_powerup_max max v(tg0) from=0 to=45u
meas tran tg2_powerup_max max v(tg2) from=0 to=45u
meas tran tg0_standby find v(tg0) at=45u
meas tran tg2_standby find v(tg2) at=45u

* erase
meas tran tg0_erase find v(tg0) at=95u
meas tran tg2_erase find v(tg2) at=95u
meas tran vpp_now find v(vpp_c) at=95u
meas tran t_erase_on trig v(mode1) val=0.5 rise=1 targ v(tg2) val=4.75 td=49u rise=1
meas tran t_erase_off trig v(mode1) val=0.5 fall=1 targ v(tg2) val=0.1 td=99u fall=1

* program, DIN complemented at 175 us
meas tran tg0_program find v(tg0) at=170u
meas tran tg2_program find v(tg2) at=170u
meas tran tg15_program find v(tg15) at=170u
meas tran tg14_program find v(tg14) at=170u
meas tran vinh find v(xcolumn.rail) at=170u
meas tran tg0_after_din find v(tg0) at=195u
meas tran tg2_after_din find v(tg2) at=195u
meas tran tg15_after_din find v(tg15) at=195u
meas tran tg14_after_din find v(tg14) at=195u
meas tran tg2_program_max max v(tg2) from=151u to=200u
meas tran tg0_program_min min v(tg0) from=160u to=200u
meas tran t_program_on trig v(mode0) val=0.5 rise=1 targ v(tg0) val=2 td=149u rise=1
meas tran t_program_off trig v(mode1) val=0.5 fall=2 targ v(tg0) val=0.1 td=199u fall=1

* read with VPP on, column 5 then 10
meas tran tg0_read_max max v(tg0) from=255u to=300u
meas tran tg0_read_min min v(tg0) from=255u to=300u
meas tran tg2_read_max max v(tg2) from=255u to=300u
meas tran csel5_read find v(csel5) at=275u
meas tran csel10_read find v(csel10) at=275u
meas tran cseln5_read find v(cseln5) at=275u
meas tran csel5_after find v(csel5) at=295u
meas tran csel10_after find v(csel10) at=295u
meas tran cseln10_after find v(cseln10) at=295u
meas tran csel5_erase find v(csel5) at=95u
meas tran csel0_erase find v(csel0) at=95u
meas tran csel5_program find v(csel5) at=195u
meas tran csel0_program find v(csel0) at=195u

* read with VPP off
meas tran tg0_vpp_off_max max v(tg0) from=315u to=360u
meas tran tg0_vpp_off_min min v(tg0) from=315u to=360u
meas tran tg15_vpp_off_max max v(tg15) from=315u to=360u
meas tran tg2_vpp_off_max max v(tg2) from=315u to=360u
meas tran csel10_vpp_off find v(csel10) at=340u

* static current, standby and read with VPP on, read with VPP off
meas tran idd_column_standby avg i(vdd_column) from=245u to=250u
meas tran ipp_column_standby avg i(vpp_column) from=245u to=250u
meas tran idd_column_read avg i(vdd_column) from=285u to=300u
meas tran ipp_column_read avg i(vpp_column) from=285u to=300u
meas tran idd_column_vpp_off avg i(vdd_column) from=345u to=360u
meas tran ipp_column_vpp_off avg i(vpp_column) from=345u to=360u
meas tran idd_hold_read avg i(vdd_hold) from=285u to=300u
meas tran ipp_hold_read avg i(vpp_hold) from=285u to=300u

let tg_din_change_mv = 1000 * max(abs(tg0_after_din - tg0_program), abs(tg2_after_din - tg2_program))
let tg_din_change_mv = max(tg_din_change_mv, 1000 * max(abs(tg15_after_din - tg15_program), abs(tg14_after_din - tg14_program)))
let vinh_over_vpp = vinh / vpp_now
let column_standby_na = -1e9 * (idd_column_standby + ipp_column_standby)
let column_read_na = -1e9 * (idd_column_read + ipp_column_read)
let column_read_ipp_na = -1e9 * ipp_column_read
let column_read_vpp_off_na = -1e9 * (idd_column_vpp_off + ipp_column_vpp_off)
let hold_read_na = -1e9 * (idd_hold_read + ipp_hold_read)
let t_erase_on_ns = 1e9 * t_erase_on
let t_erase_off_ns = 1e9 * t_erase_off
let t_program_on_ns = 1e9 * t_program_on
let t_program_off_ns = 1e9 * t_program_off
print tg_din_change_mv vinh_over_vpp column_standby_na column_read_na column_read_ipp_na column_read_vpp_off_na hold_read_na
print t_erase_on_ns t_erase_off_ns t_program_on_ns t_program_off_ns
.endc
.end
