macro power-up: VPP before VDD, VDD before VPP, and a VDD dip with VPP held, stored data in standby
.include ../circuits/diet_sense.spice
.include lib/stored_state.spice

* VPP stands alone, and VDD stays dipped, for 50 ms, a whole write pulse at VPP 5.0 V, so a failed hold would move
* FG far past the row's 10 mV.
.param t_alone=50m t_vdd_ramp=1m t_vpp_ramp=100u
.param a_vpp=100u a_vdd={a_vpp+t_vpp_ramp+t_alone} a_check={a_vdd+t_vdd_ramp+800u}
.param a_vdd_off={a_check+100u} a_vpp_off={a_vdd_off+t_vdd_ramp+300u}
.param b_vdd={a_vpp_off+t_vpp_ramp+500u} b_vpp={b_vdd+t_vdd_ramp+400u} b_check={b_vpp+t_vpp_ramp+800u}
.param c_dip={b_check+100u} c_back={c_dip+t_vdd_ramp+t_alone} c_check={c_back+t_vdd_ramp+800u}
.param t_stop={c_check+10u}

* SUPPLIES
vdd vdd_src 0 pwl(0 0 {a_vdd} 0 {a_vdd+t_vdd_ramp} {vdd} {a_vdd_off} {vdd} {a_vdd_off+t_vdd_ramp} 0
+ {b_vdd} 0 {b_vdd+t_vdd_ramp} {vdd} {c_dip} {vdd} {c_dip+t_vdd_ramp} 0 {c_back} 0 {c_back+t_vdd_ramp} {vdd})
vpp vpp_src 0 pwl(0 0 {a_vpp} 0 {a_vpp+t_vpp_ramp} {vpp} {a_vpp_off} {vpp} {a_vpp_off+t_vpp_ramp} 0
+ {b_vpp} 0 {b_vpp+t_vpp_ramp} {vpp})
rvdd vdd_src vdd 10
rvpp vpp_src vpp 10

* HOST SIGNALS
* Standby throughout. The host's outputs follow VDD, row 3 is addressed and DIN holds 0x5A5A.
rpre vdd pre_n 1k
rsyn 0 readsyn 1k
rrwl 0 rwl_en 1k
rmode1 0 mode1 1k
rmode0 0 mode0 1k
rarow3 0 a_row3 1k
rarow2 0 a_row2 1k
rarow1 vdd a_row1 1k
rarow0 vdd a_row0 1k
rcol3 0 col3 1k
rcol2 0 col2 1k
rcol1 0 col1 1k
rcol0 0 col0 1k
rdin15 0 din15 1k
rdin14 vdd din14 1k
rdin13 0 din13 1k
rdin12 vdd din12 1k
rdin11 vdd din11 1k
rdin10 0 din10 1k
rdin9 vdd din9 1k
rdin8 0 din8 1k
rdin7 0 din7 1k
rdin6 vdd din6 1k
rdin5 0 din5 1k
rdin4 vdd din4 1k
rdin3 vdd din3 1k
rdin2 0 din2 1k
rdin1 vdd din1 1k
rdin0 0 din0 1k

* MACRO
xdut vdd 0 vpp mode1 mode0 a_row3 a_row2 a_row1 a_row0 col3 col2 col1 col0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pre_n readsyn rwl_en dout diet_sense

* MEASUREMENT TIMES
vmt_a mt_a 0 {a_check}
vmt_b mt_b 0 {b_check}
vmt_c mt_c 0 {c_check}

* trtol at 1 keeps the step short enough for the hold latch to flip inside it as VDD ramps; at 7 the step grew to
* 77 us across the flip and the run stopped with a time step too small at ss and ff.
.option klu method=gear trtol=1
* Every node starts at 0 with the supplies off, an exact standby point, so no operating point is solved. A step cap
* of 1 ms saved a quarter of the CPU time in one run at tt and stopped with a time step too small in another.
.tran 1u {t_stop} 0 100u uic

.control
set num_threads=1
save v(vdd) v(vpp) v(mt_a) v(mt_b) v(mt_c)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xdut.tg{$c})
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xc{$c}.fg{$r})
  end
end
run

let t_a = v(mt_a)[0]
let t_b = v(mt_b)[0]
let t_c = v(mt_c)[0]
let points = length(time)
let dt = time[1,points-1] - time[0,points-2]

* FG MOVE AND OXIDE STRESS
* The oxide figure is the total time, summed over the run, that one cell's tunnel oxide is above 3 V.
let fg_shift = 0
let over_worst = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let fg = v(xdut.xc{$c}.fg{$r})
    meas tran fg_a find v(xdut.xc{$c}.fg{$r}) at=$&t_a
    meas tran fg_b find v(xdut.xc{$c}.fg{$r}) at=$&t_b
    meas tran fg_c find v(xdut.xc{$c}.fg{$r}) at=$&t_c
    if abs(fg_a - fg[0]) > fg_shift
      let fg_shift = abs(fg_a - fg[0])
    end
    if abs(fg_b - fg[0]) > fg_shift
      let fg_shift = abs(fg_b - fg[0])
    end
    if abs(fg_c - fg[0]) > fg_shift
      let fg_shift = abs(fg_c - fg[0])
    end
    let stress = abs(fg - v(xdut.tg{$c})) gt 3
    let over = mean(stress[0,points-2] * dt) * (points - 1)
    if over > over_worst
      let over_worst = over
    end
  end
end
let fg_shift_mv = 1000 * fg_shift
let oxide_over_3v_us = 1e6 * over_worst
print fg_shift_mv oxide_over_3v_us
.endc
.end
