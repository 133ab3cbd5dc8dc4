readout gate stress at VPP 5.25 V: erase and program row 3 with every bit at the crept erased level
.include ../circuits/diet_sense.spice

.param tedge=2n fg_crept=1.55
.param t_power=1u t_vpp_on=12u t_erase=40u t_erase_end=70u t_din=75u t_program=80u t_program_end=110u
.param t_stop=140u

* SUPPLIES
vdd vdd 0 pwl(0 0 {t_power} 0 {t_power+10u} {vdd})
vpp vpp_src 0 pwl(0 0 {t_vpp_on} 0 {t_vpp_on+10u} {vpp})
rvpp vpp_src vpp 10

* HOST SIGNALS
* Erase row 3 for 30 us, standby, program 0x5A5A for 30 us, standby. The pulses are short, so the stored charge
* barely moves and the stress is that of the crept level, at the pulse edges as well as inside them.
vmode1 mode1_src 0 pwl(0 0 {t_erase} 0 {t_erase+tedge} {vdd} {t_erase_end} {vdd} {t_erase_end+tedge} 0
+ {t_program} 0 {t_program+tedge} {vdd} {t_program_end} {vdd} {t_program_end+tedge} 0)
vmode0 mode0_src 0 pwl(0 0 {t_program} 0 {t_program+tedge} {vdd} {t_program_end} {vdd} {t_program_end+tedge} 0)
vrow_high row_high 0 pwl(0 0 {t_power} 0 {t_power+10u} {vdd})
vdin_one din_one 0 pwl(0 0 {t_din} 0 {t_din+tedge} {vdd})
rmode1 mode1_src mode1 1k
rmode0 mode0_src mode0 1k
rarow3 0 a_row3 1k
rarow2 0 a_row2 1k
rarow1 row_high a_row1 1k
rarow0 row_high a_row0 1k
rcol3 0 col3 1k
rcol2 0 col2 1k
rcol1 0 col1 1k
rcol0 0 col0 1k
rdin15 0 din15 1k
rdin14 din_one din14 1k
rdin13 0 din13 1k
rdin12 din_one din12 1k
rdin11 din_one din11 1k
rdin10 0 din10 1k
rdin9 din_one din9 1k
rdin8 0 din8 1k
rdin7 0 din7 1k
rdin6 din_one din6 1k
rdin5 0 din5 1k
rdin4 din_one din4 1k
rdin3 din_one din3 1k
rdin2 0 din2 1k
rdin1 din_one din1 1k
rdin0 0 din0 1k
rpre row_high pre_n 1k
rsyn 0 readsyn 1k
rrwl 0 rwl_en 1k

* MACRO
xdut vdd 0 vpp mode1 mode0 a_row3 a_row2 a_row1 a_row0 col3 col2 col1 col0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pre_n readsyn rwl_en dout diet_sense

* STORED CHARGE
* Every bit at 1.55 V, above the level that ten rewrites reach at VPP 5.25 V with either pulse (cell_window row
* cell_crept_5v25), set in standby
.ic v(xdut.xc0.fg0)={fg_crept} v(xdut.xc1.fg0)={fg_crept} v(xdut.xc2.fg0)={fg_crept} v(xdut.xc3.fg0)={fg_crept} v(xdut.xc4.fg0)={fg_crept} v(xdut.xc5.fg0)={fg_crept} v(xdut.xc6.fg0)={fg_crept} v(xdut.xc7.fg0)={fg_crept}
.ic v(xdut.xc8.fg0)={fg_crept} v(xdut.xc9.fg0)={fg_crept} v(xdut.xc10.fg0)={fg_crept} v(xdut.xc11.fg0)={fg_crept} v(xdut.xc12.fg0)={fg_crept} v(xdut.xc13.fg0)={fg_crept} v(xdut.xc14.fg0)={fg_crept} v(xdut.xc15.fg0)={fg_crept}
.ic v(xdut.xc0.fg1)={fg_crept} v(xdut.xc1.fg1)={fg_crept} v(xdut.xc2.fg1)={fg_crept} v(xdut.xc3.fg1)={fg_crept} v(xdut.xc4.fg1)={fg_crept} v(xdut.xc5.fg1)={fg_crept} v(xdut.xc6.fg1)={fg_crept} v(xdut.xc7.fg1)={fg_crept}
.ic v(xdut.xc8.fg1)={fg_crept} v(xdut.xc9.fg1)={fg_crept} v(xdut.xc10.fg1)={fg_crept} v(xdut.xc11.fg1)={fg_crept} v(xdut.xc12.fg1)={fg_crept} v(xdut.xc13.fg1)={fg_crept} v(xdut.xc14.fg1)={fg_crept} v(xdut.xc15.fg1)={fg_crept}
.ic v(xdut.xc0.fg2)={fg_crept} v(xdut.xc1.fg2)={fg_crept} v(xdut.xc2.fg2)={fg_crept} v(xdut.xc3.fg2)={fg_crept} v(xdut.xc4.fg2)={fg_crept} v(xdut.xc5.fg2)={fg_crept} v(xdut.xc6.fg2)={fg_crept} v(xdut.xc7.fg2)={fg_crept}
.ic v(xdut.xc8.fg2)={fg_crept} v(xdut.xc9.fg2)={fg_crept} v(xdut.xc10.fg2)={fg_crept} v(xdut.xc11.fg2)={fg_crept} v(xdut.xc12.fg2)={fg_crept} v(xdut.xc13.fg2)={fg_crept} v(xdut.xc14.fg2)={fg_crept} v(xdut.xc15.fg2)={fg_crept}
.ic v(xdut.xc0.fg3)={fg_crept} v(xdut.xc1.fg3)={fg_crept} v(xdut.xc2.fg3)={fg_crept} v(xdut.xc3.fg3)={fg_crept} v(xdut.xc4.fg3)={fg_crept} v(xdut.xc5.fg3)={fg_crept} v(xdut.xc6.fg3)={fg_crept} v(xdut.xc7.fg3)={fg_crept}
.ic v(xdut.xc8.fg3)={fg_crept} v(xdut.xc9.fg3)={fg_crept} v(xdut.xc10.fg3)={fg_crept} v(xdut.xc11.fg3)={fg_crept} v(xdut.xc12.fg3)={fg_crept} v(xdut.xc13.fg3)={fg_crept} v(xdut.xc14.fg3)={fg_crept} v(xdut.xc15.fg3)={fg_crept}
.ic v(xdut.xc0.fg4)={fg_crept} v(xdut.xc1.fg4)={fg_crept} v(xdut.xc2.fg4)={fg_crept} v(xdut.xc3.fg4)={fg_crept} v(xdut.xc4.fg4)={fg_crept} v(xdut.xc5.fg4)={fg_crept} v(xdut.xc6.fg4)={fg_crept} v(xdut.xc7.fg4)={fg_crept}
.ic v(xdut.xc8.fg4)={fg_crept} v(xdut.xc9.fg4)={fg_crept} v(xdut.xc10.fg4)={fg_crept} v(xdut.xc11.fg4)={fg_crept} v(xdut.xc12.fg4)={fg_crept} v(xdut.xc13.fg4)={fg_crept} v(xdut.xc14.fg4)={fg_crept} v(xdut.xc15.fg4)={fg_crept}
.ic v(xdut.xc0.fg5)={fg_crept} v(xdut.xc1.fg5)={fg_crept} v(xdut.xc2.fg5)={fg_crept} v(xdut.xc3.fg5)={fg_crept} v(xdut.xc4.fg5)={fg_crept} v(xdut.xc5.fg5)={fg_crept} v(xdut.xc6.fg5)={fg_crept} v(xdut.xc7.fg5)={fg_crept}
.ic v(xdut.xc8.fg5)={fg_crept} v(xdut.xc9.fg5)={fg_crept} v(xdut.xc10.fg5)={fg_crept} v(xdut.xc11.fg5)={fg_crept} v(xdut.xc12.fg5)={fg_crept} v(xdut.xc13.fg5)={fg_crept} v(xdut.xc14.fg5)={fg_crept} v(xdut.xc15.fg5)={fg_crept}
.ic v(xdut.xc0.fg6)={fg_crept} v(xdut.xc1.fg6)={fg_crept} v(xdut.xc2.fg6)={fg_crept} v(xdut.xc3.fg6)={fg_crept} v(xdut.xc4.fg6)={fg_crept} v(xdut.xc5.fg6)={fg_crept} v(xdut.xc6.fg6)={fg_crept} v(xdut.xc7.fg6)={fg_crept}
.ic v(xdut.xc8.fg6)={fg_crept} v(xdut.xc9.fg6)={fg_crept} v(xdut.xc10.fg6)={fg_crept} v(xdut.xc11.fg6)={fg_crept} v(xdut.xc12.fg6)={fg_crept} v(xdut.xc13.fg6)={fg_crept} v(xdut.xc14.fg6)={fg_crept} v(xdut.xc15.fg6)={fg_crept}
.ic v(xdut.xc0.fg7)={fg_crept} v(xdut.xc1.fg7)={fg_crept} v(xdut.xc2.fg7)={fg_crept} v(xdut.xc3.fg7)={fg_crept} v(xdut.xc4.fg7)={fg_crept} v(xdut.xc5.fg7)={fg_crept} v(xdut.xc6.fg7)={fg_crept} v(xdut.xc7.fg7)={fg_crept}
.ic v(xdut.xc8.fg7)={fg_crept} v(xdut.xc9.fg7)={fg_crept} v(xdut.xc10.fg7)={fg_crept} v(xdut.xc11.fg7)={fg_crept} v(xdut.xc12.fg7)={fg_crept} v(xdut.xc13.fg7)={fg_crept} v(xdut.xc14.fg7)={fg_crept} v(xdut.xc15.fg7)={fg_crept}
.ic v(xdut.xc0.fg8)={fg_crept} v(xdut.xc1.fg8)={fg_crept} v(xdut.xc2.fg8)={fg_crept} v(xdut.xc3.fg8)={fg_crept} v(xdut.xc4.fg8)={fg_crept} v(xdut.xc5.fg8)={fg_crept} v(xdut.xc6.fg8)={fg_crept} v(xdut.xc7.fg8)={fg_crept}
.ic v(xdut.xc8.fg8)={fg_crept} v(xdut.xc9.fg8)={fg_crept} v(xdut.xc10.fg8)={fg_crept} v(xdut.xc11.fg8)={fg_crept} v(xdut.xc12.fg8)={fg_crept} v(xdut.xc13.fg8)={fg_crept} v(xdut.xc14.fg8)={fg_crept} v(xdut.xc15.fg8)={fg_crept}
.ic v(xdut.xc0.fg9)={fg_crept} v(xdut.xc1.fg9)={fg_crept} v(xdut.xc2.fg9)={fg_crept} v(xdut.xc3.fg9)={fg_crept} v(xdut.xc4.fg9)={fg_crept} v(xdut.xc5.fg9)={fg_crept} v(xdut.xc6.fg9)={fg_crept} v(xdut.xc7.fg9)={fg_crept}
.ic v(xdut.xc8.fg9)={fg_crept} v(xdut.xc9.fg9)={fg_crept} v(xdut.xc10.fg9)={fg_crept} v(xdut.xc11.fg9)={fg_crept} v(xdut.xc12.fg9)={fg_crept} v(xdut.xc13.fg9)={fg_crept} v(xdut.xc14.fg9)={fg_crept} v(xdut.xc15.fg9)={fg_crept}
.ic v(xdut.xc0.fg10)={fg_crept} v(xdut.xc1.fg10)={fg_crept} v(xdut.xc2.fg10)={fg_crept} v(xdut.xc3.fg10)={fg_crept} v(xdut.xc4.fg10)={fg_crept} v(xdut.xc5.fg10)={fg_crept} v(xdut.xc6.fg10)={fg_crept} v(xdut.xc7.fg10)={fg_crept}
.ic v(xdut.xc8.fg10)={fg_crept} v(xdut.xc9.fg10)={fg_crept} v(xdut.xc10.fg10)={fg_crept} v(xdut.xc11.fg10)={fg_crept} v(xdut.xc12.fg10)={fg_crept} v(xdut.xc13.fg10)={fg_crept} v(xdut.xc14.fg10)={fg_crept} v(xdut.xc15.fg10)={fg_crept}
.ic v(xdut.xc0.fg11)={fg_crept} v(xdut.xc1.fg11)={fg_crept} v(xdut.xc2.fg11)={fg_crept} v(xdut.xc3.fg11)={fg_crept} v(xdut.xc4.fg11)={fg_crept} v(xdut.xc5.fg11)={fg_crept} v(xdut.xc6.fg11)={fg_crept} v(xdut.xc7.fg11)={fg_crept}
.ic v(xdut.xc8.fg11)={fg_crept} v(xdut.xc9.fg11)={fg_crept} v(xdut.xc10.fg11)={fg_crept} v(xdut.xc11.fg11)={fg_crept} v(xdut.xc12.fg11)={fg_crept} v(xdut.xc13.fg11)={fg_crept} v(xdut.xc14.fg11)={fg_crept} v(xdut.xc15.fg11)={fg_crept}
.ic v(xdut.xc0.fg12)={fg_crept} v(xdut.xc1.fg12)={fg_crept} v(xdut.xc2.fg12)={fg_crept} v(xdut.xc3.fg12)={fg_crept} v(xdut.xc4.fg12)={fg_crept} v(xdut.xc5.fg12)={fg_crept} v(xdut.xc6.fg12)={fg_crept} v(xdut.xc7.fg12)={fg_crept}
.ic v(xdut.xc8.fg12)={fg_crept} v(xdut.xc9.fg12)={fg_crept} v(xdut.xc10.fg12)={fg_crept} v(xdut.xc11.fg12)={fg_crept} v(xdut.xc12.fg12)={fg_crept} v(xdut.xc13.fg12)={fg_crept} v(xdut.xc14.fg12)={fg_crept} v(xdut.xc15.fg12)={fg_crept}
.ic v(xdut.xc0.fg13)={fg_crept} v(xdut.xc1.fg13)={fg_crept} v(xdut.xc2.fg13)={fg_crept} v(xdut.xc3.fg13)={fg_crept} v(xdut.xc4.fg13)={fg_crept} v(xdut.xc5.fg13)={fg_crept} v(xdut.xc6.fg13)={fg_crept} v(xdut.xc7.fg13)={fg_crept}
.ic v(xdut.xc8.fg13)={fg_crept} v(xdut.xc9.fg13)={fg_crept} v(xdut.xc10.fg13)={fg_crept} v(xdut.xc11.fg13)={fg_crept} v(xdut.xc12.fg13)={fg_crept} v(xdut.xc13.fg13)={fg_crept} v(xdut.xc14.fg13)={fg_crept} v(xdut.xc15.fg13)={fg_crept}
.ic v(xdut.xc0.fg14)={fg_crept} v(xdut.xc1.fg14)={fg_crept} v(xdut.xc2.fg14)={fg_crept} v(xdut.xc3.fg14)={fg_crept} v(xdut.xc4.fg14)={fg_crept} v(xdut.xc5.fg14)={fg_crept} v(xdut.xc6.fg14)={fg_crept} v(xdut.xc7.fg14)={fg_crept}
.ic v(xdut.xc8.fg14)={fg_crept} v(xdut.xc9.fg14)={fg_crept} v(xdut.xc10.fg14)={fg_crept} v(xdut.xc11.fg14)={fg_crept} v(xdut.xc12.fg14)={fg_crept} v(xdut.xc13.fg14)={fg_crept} v(xdut.xc14.fg14)={fg_crept} v(xdut.xc15.fg14)={fg_crept}
.ic v(xdut.xc0.fg15)={fg_crept} v(xdut.xc1.fg15)={fg_crept} v(xdut.xc2.fg15)={fg_crept} v(xdut.xc3.fg15)={fg_crept} v(xdut.xc4.fg15)={fg_crept} v(xdut.xc5.fg15)={fg_crept} v(xdut.xc6.fg15)={fg_crept} v(xdut.xc7.fg15)={fg_crept}
.ic v(xdut.xc8.fg15)={fg_crept} v(xdut.xc9.fg15)={fg_crept} v(xdut.xc10.fg15)={fg_crept} v(xdut.xc11.fg15)={fg_crept} v(xdut.xc12.fg15)={fg_crept} v(xdut.xc13.fg15)={fg_crept} v(xdut.xc14.fg15)={fg_crept} v(xdut.xc15.fg15)={fg_crept}

.option method=gear
.tran 10n {t_stop} 0 200n uic

.control
set num_threads=1
save v(xdut.sl) v(xdut.cg3) v(xdut.cg4)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xdut.xc{$c}.fg{$r})
  end
end
run

* HIGHEST READOUT GATE TO SOURCE
let gate_max_v = -10
let row_max = -1
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let vgs = v(xdut.xc{$c}.fg{$r}) - v(xdut.sl)
    if vecmax(vgs) > gate_max_v
      let gate_max_v = vecmax(vgs)
      let row_max = $r
    end
  end
end
let cg_inhibit_v = vecmax(v(xdut.cg4))
let cg_program_v = vecmax(v(xdut.cg3))
print gate_max_v row_max cg_inhibit_v cg_program_v
.endc
.end
