model match blocks: read parameters of the column and the sense amplifier for the macro model
.include ../circuits/column.spice
.include ../circuits/sense_amp.spice
.param tc=390.625n t0=200n tedge=200p thost=2n
.param erased=0.990 programmed=0.135
.param step1=-0.06 step2=-0.02 step3=0.02 step4=0.06

* SUPPLIES
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* SWITCHED READS
* Ten frames on read_word's read path. Frames 1, 3, 5 and 7 read the cell of row 1, its floating gate held by a
* source at four levels around the erased level, and the even frames read a '0' with no cell selected, so every '1'
* follows a '0' and starts from the precharge level that a run of '0' reads leaves. The four reads give the charge
* that takes SBL to the trip and the delay from there to DOUT, with the cell's own current falling as SBL falls.
* Frame 9 reads the floating erased cell of row 0, whose gate rises with its word line and bitline.
vpre pre_src 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tc-tedge} {4*tc})
vsyn syn_src 0 pulse(0 {vdd} {t0+tc} {tedge} {tedge} {tc-tedge} {4*tc})
ven en_src 0 pulse(0 {vdd} {t0+tc} {tedge} {tedge} {tc-tedge} {4*tc})
rpre pre_src pre_in 1k
rsyn syn_src syn_in 1k
ren en_src en_in 1k
xbpre pre_in 0 0 vbuf vbuf pre_n sky130_fd_sc_hd__buf_2
xbsyn syn_in 0 0 vbuf vbuf readsyn sky130_fd_sc_hd__buf_2
xbrwl en_in 0 0 vbuf vbuf rwl_en sky130_fd_sc_hd__buf_2
vdrive fg_drive 0 pwl(0 {erased+step1} {t0+8*tc} {erased+step1} {t0+8*tc+thost} {erased+step2}
+ {t0+16*tc} {erased+step2} {t0+16*tc+thost} {erased+step3} {t0+24*tc} {erased+step3} {t0+24*tc+thost} {erased+step4})

* READ WORD LINES
* as in read_word: RWL_EN inverted once and a kit nor2_1 for each word line, with the read load of fifteen columns
xen_n rwl_en 0 0 vdd vdd rwl_en_n sky130_fd_sc_hd__inv_1
vsel_drive sel_drive_src 0 pulse({vdd} 0 {t0+4*tc} {thost} {thost} {4*tc-thost} {8*tc} 4)
vsel_read sel_read_src 0 pulse({vdd} 0 {t0+36*tc} {thost} {thost} {4*tc-thost} 1)
rsel_drive sel_drive_src sel_drive_n 1k
rsel_read sel_read_src sel_read_n 1k
xrwl_drive rwl_en_n sel_drive_n 0 0 vdd vdd rwl_drive sky130_fd_sc_hd__nor2_1
xrwl_read rwl_en_n sel_read_n 0 0 vdd vdd rwl_read sky130_fd_sc_hd__nor2_1
crwl_drive rwl_drive 0 33f
crwl_read rwl_read 0 33f

* DRIVER LEVELS IN READ
rcsel high csel 1k
rcseln low cseln 1k
rsl low sl 1k
rtg low tg 1k
rcg0 low cg0 1k
rcg1 low cg1 1k
rcg low cg 1k
rcsel_off low csel_off 1k
rcseln_off high cseln_off 1k

* COLUMN AND SENSE AMPLIFIER
* Rows 2 to 15 are erased, the worse state for leakage of a deselected cell.
xcolumn vdd 0 sl tg csel cseln sbl cg0 cg1 cg cg cg cg cg cg cg cg cg cg cg cg cg cg
+ rwl_read rwl_drive 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fg_read fg_drive fge fge fge fge fge fge fge fge fge fge fge fge fge fge column
xsense vdd 0 sbl pre_n readsyn dout sense_amp
csbl_wire sbl 0 10f
csl_wire sl 0 300f
xload dout 0 0 vbuf vbuf dout_n sky130_fd_sc_hd__inv_1
cdout dout 0 10f

* UNSELECTED COLUMNS
* as in read_word
xothers_n rbl_others csel_off sbl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xothers_p rbl_others cseln_off sbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
cothers_csel sbl csel_off 3.1845f
cothers_cseln sbl cseln_off 0.66825f
cothers_rbl sbl rbl_others 3.15585f
cothers_vdd sbl vdd 0.7641f
cothers_vss sbl 0 1.0779f
cothers_rbl_wire rbl_others 0 190.71f
cothers_sl sl 0 197.87f

.ic v(fg_read)={erased}
* A floating FG spoils the static solutions below, so it is tied to its level through 1e15 ohm, far above the
* tunnel oxide's path; it moves FG by under 1 uV over the whole run.
rfg_read fg_read fge 1e15

* STATIC POINTS
* A second column and sense amplifier with SBL held by a source: cell current against FG, leakage of the
* deselected cells, reference current and the decision's trip.
xcolumn_dc vdd 0 0 0 csel cseln sbl_dc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl_dc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fg_dc fge fge fge fge fge fge fge fge fge fge fge fge fge fge fge column
vsbl_dc sbl_dc 0 1
vrwl_dc rwl_dc 0 {vdd}
vfg_dc fg_dc 0 {erased}
vfge fge 0 {erased}
xsense_dc vdd 0 sbl_sa pre_sa high dout_sa sense_amp
vsbl_sa sbl_sa 0 1
vpre_sa pre_sa 0 {vdd}
cdout_sa dout_sa 0 10f

* TIMES
vt0 nt0 0 {t0}
vtc ntc 0 {tc}
vstep1 nstep1 0 {erased+step1}
vstep2 nstep2 0 {erased+step2}
vstep3 nstep3 0 {erased+step3}
vstep4 nstep4 0 {erased+step4}

* integration as in read_word
.option method=gear trtol=3
.tran 0.5n {t0+39*tc} 0 2n

.control
set num_threads=1
run
let t0 = v(nt0)[0]
let tc = v(ntc)[0]
let supply = v(vdd)[0]
let half = supply / 2
set supply = $&supply
set half = $&half

* PRECHARGE LEVEL AND SWITCHED DELAYS
let t_pre_end = t0 + 13 * tc - 2e-9
meas tran v_pre find v(sbl) at=$&t_pre_end
set v_pre = $&v_pre
* a '0' after the read of the highest driven level, which resolves at every corner
let t_rise = t0 + 33 * tc
meas tran rs_zero when v(readsyn)=$&half rise=1 td=$&t_rise
meas tran out_zero when v(dout)=$&half fall=1 td=$&rs_zero
let t_zero_ns = (out_zero - rs_zero) * 1e9
let levels = vector(4)
let levels[0] = v(nstep1)[0]
let levels[1] = v(nstep2)[0]
let levels[2] = v(nstep3)[0]
let levels[3] = v(nstep4)[0]
let k = 1
repeat 4
  let t_rise = t0 + (8 * k - 3) * tc
  meas tran rs_one when v(readsyn)=$&half rise=1 td=$&t_rise
  meas tran out_one when v(dout)=$&half rise=1 td=$&rs_one
  let t_one_ns = (out_one - rs_one) * 1e9
  let level = levels[k - 1]
  echo "fg_drive_v_$&k = $&level"
  echo "t_one_ns_$&k = $&t_one_ns"
  let k = k + 1
end
echo "t_zero_ns = $&t_zero_ns"
let readsyn_ns = tc * 1e9
echo "readsyn_ns = $&readsyn_ns"

* TRIP
dc vsbl_sa 0 $supply 2m
meas dc v_trip when v(dout_sa)=$half fall=1
set v_trip = $&v_trip

* REFERENCE AND LEAKAGE
let v_mid = ($v_pre + $v_trip) / 2
set v_mid = $&v_mid
alter vsbl_sa dc = $&v_mid
alter vsbl_dc dc = $&v_mid
alter vrwl_dc dc = 0
op
set iref = $&i(vsbl_sa)
let leak = -i(vsbl_dc) / 16
set leak = $&leak

* READ COUPLING
* FG during the read of row 0 when SBL passes the point of the static sweeps, against FG before the frame
setplot tran1
let t_rise_cell = t0 + 37 * tc
let t_before = t0 + 36 * tc - 2e-9
meas tran rs_cell when v(readsyn)=$half rise=1 td=$&t_rise_cell
meas tran sbl_mid when v(sbl)=$v_mid fall=1 td=$&rs_cell
meas tran fg_standby find v(fg_read) at=$&t_before
meas tran fg_reading find v(fg_read) at=$&sbl_mid
let fg_boost = fg_reading - fg_standby
set fg_boost = $&fg_boost
meas tran cell_out when v(dout)=$half rise=1 td=$&rs_cell
let t_cell_ns = (cell_out - rs_cell) * 1e9
echo "t_cell_ns = $&t_cell_ns"

* CELL CURRENT AGAINST FG
alter vrwl_dc dc = $supply
dc vfg_dc -0.3 1.3 0.05
let ion = -i(vsbl_dc)
let k = 0
repeat 33
  let fg_point = v(fg_dc)[k]
  let ion_point = ion[k]
  echo "ion_curve $&fg_point $&ion_point"
  let k = k + 1
end

* FIGURES
let iref_na = $iref * 1e9
let leak_pa = $leak * 1e12
echo "fg_boost_v = $fg_boost"
echo "v_pre_v = $v_pre"
echo "v_trip_v = $v_trip"
echo "iref_na = $&iref_na"
echo "leak_pa = $&leak_pa"
.endc
.end
