power hold: VPP before VDD, VDD ramp, VDD dip with VPP held, VPP off in read
.include ../circuits/power_hold.spice

.param tend=2300u

* SUPPLIES
vdd_supply vdd 0 pwl(0 0 200u 0 600u {vdd} 1200u {vdd} 1600u 0.5 1700u 0.5 1800u {vdd} {tend} {vdd})
vpp_supply vpp 0 pwl(0 0 10u 0 110u {vpp} 2000u {vpp} 2100u 0 {tend} 0)

* MODE
* The mode pins follow the VDD ramps, so they never sit above VDD.
vmode1 mode1_src 0 pwl(0 0 200u 0 600u {vdd} 800u {vdd} 800.01u 0 1200u 0 1200.01u {vdd} 1600u 0.5 1700u 0.5
+ 1800u {vdd} 1900u {vdd} 1900.01u 0 {tend} 0)
vmode0 mode0_src 0 pwl(0 0 200u 0 600u {vdd} 700u {vdd} 700.01u 0 1000u 0 1000.01u {vdd} 1200u {vdd} 1600u 0.5
+ 1700u 0.5 1800u {vdd} {tend} {vdd})
rmode1 mode1_src mode1 1k
rmode0 mode0_src mode0 1k

xhold vdd 0 vpp mode1 mode0 erase program hold sl busy_n power_hold

* LOADS
* wire estimates: hold reaches 34 reset gates across both drivers, erase and program about 40 gates
chold hold 0 100f
cerase erase 0 60f
cprogram program 0 60f
* wire estimate: SL across the array and 256 readout sources
csl sl 0 1p

vvpp_value vpp_value 0 {vpp}
vvdd_value vdd_value 0 {vdd}

.tran 50n {tend} 0 1u

.control
set num_threads=1
run
let vpp_half = v(vpp_value)[0] / 2
let vdd_half = v(vdd_value)[0] / 2

* A failed measure keeps its old value, so every figure starts at one that no measure gives and the run stops if a
* figure still holds it.
set figures = ( hold_vdd0 erase_vdd0 program_vdd0 hold_lag_max vdd_release vdd_program_on erase_before_good hold_good program_level erase_in_program erase_level program_in_erase idd_standby ipp_standby idd_read ipp_read vdd_hold_set hold_dip program_dip erase_dip hold_after_dip hold_vpp_off idd_read_vpp_off ipp_read_vpp_off )
foreach name $figures
  let $name = -1e30
end

* VPP first, VDD at 0
meas tran hold_vdd0 find v(hold) at=150u
meas tran erase_vdd0 find v(erase) at=150u
meas tran program_vdd0 find v(program) at=150u
let hold_lag = v(vpp) - v(hold)
meas tran hold_lag_max max hold_lag from=30u to=200u

* VDD ramp up: hold falls, then the write outputs may follow MODE
meas tran vdd_release find v(vdd) when v(hold)=$&vpp_half fall=1
meas tran vdd_program_on find v(vdd) when v(program)=0.5 rise=1
meas tran erase_before_good max v(erase) from=200u to=600u

* VDD good
meas tran hold_good find v(hold) at=650u
meas tran program_level find v(program) at=650u
meas tran erase_in_program find v(erase) at=650u
meas tran erase_level find v(erase) at=750u
meas tran program_in_erase find v(program) at=750u

* static currents, standby then read, VPP at its value
meas tran idd_standby avg i(vdd_supply) from=900u to=1000u
meas tran ipp_standby avg i(vpp_supply) from=900u to=1000u
meas tran idd_read avg i(vdd_supply) from=1100u to=1200u
meas tran ipp_read avg i(vpp_supply) from=1100u to=1200u

* VDD dip to 0.5 V with VPP held, MODE at program
meas tran vdd_hold_set find v(vdd) when v(hold)=$&vpp_half rise=2
meas tran hold_dip find v(hold) at=1650u
meas tran program_dip max v(program) from=1600u to=1700u
meas tran erase_dip max v(erase) from=1600u to=1700u
meas tran hold_after_dip find v(hold) at=1880u

* VPP removed in read
meas tran hold_vpp_off find v(hold) at=2250u
meas tran idd_read_vpp_off avg i(vdd_supply) from=2200u to=2300u
meas tran ipp_read_vpp_off avg i(vpp_supply) from=2200u to=2300u

foreach name $figures
  if $name < -1e29
    echo "power_hold_tb: no value for $name"
    quit 1
  end
end

* hold against its own supply, for runs away from VPP 5.0 V
let vpp_value_now = v(vpp_value)[0]
let hold_vdd0_drop = vpp_value_now - hold_vdd0
let hold_dip_drop = vpp_value_now - hold_dip
print hold_vdd0_drop hold_dip_drop

let idd_standby_na = -1e9 * idd_standby
let ipp_standby_na = -1e9 * ipp_standby
let static_standby_na = idd_standby_na + ipp_standby_na
let idd_read_na = -1e9 * idd_read
let ipp_read_na = -1e9 * ipp_read
let static_read_na = idd_read_na + ipp_read_na
let idd_read_vpp_off_na = -1e9 * idd_read_vpp_off
let ipp_read_vpp_off_na = -1e9 * ipp_read_vpp_off
let static_read_vpp_off_na = idd_read_vpp_off_na + ipp_read_vpp_off_na
print static_standby_na idd_standby_na ipp_standby_na
print static_read_na idd_read_na ipp_read_na
print static_read_vpp_off_na idd_read_vpp_off_na ipp_read_vpp_off_na
.endc
.end
