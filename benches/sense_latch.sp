sense amplifier and DOUT latch reading an erased and a programmed cell in turn
.include ../circuits/column.spice
.include ../circuits/sense_amp.spice

.param period=390.625n tedge=2n frames=8
* lowest erased and highest programmed levels after ten writes over the corners (cell_window)
.param fg_erased=0.990 fg_programmed=0.135
.param t_power=1u t_clock=4u t_stop={t_clock+(4*frames+1)*period}

* SUPPLIES
* Every node starts at 0 with the supplies off, an exact standby point for the floating gates.
vdd vdd 0 pwl(0 0 {t_power} 0 {t_power+1u} {vdd})
vbuf vbuf 0 pwl(0 0 {t_power} 0 {t_power+1u} {vdd})

* CONTROL EDGES
* Frame k starts at t_clock + 4*k*period: precharge in cycle 0, ReadSyn and RWL in cycle 1, hold in cycles 2 and 3.
* Even frames read row 0 (erased), odd frames row 1 (programmed).
vpre pre_src 0 pulse({vdd} 0 {t_clock} {tedge} {tedge} {period-tedge} {4*period})
vsyn syn_src 0 pulse(0 {vdd} {t_clock+period} {tedge} {tedge} {period-tedge} {4*period})
vrwl0 rwl0_src 0 pulse(0 {vdd} {t_clock+period} {tedge} {tedge} {period-tedge} {8*period})
vrwl1 rwl1_src 0 pulse(0 {vdd} {t_clock+5*period} {tedge} {tedge} {period-tedge} {8*period})
rpre pre_src pre_in 1k
rsyn syn_src syn_in 1k
rrwl0 rwl0_src rwl0_in 1k
rrwl1 rwl1_src rwl1_in 1k
xbpre pre_in 0 0 vbuf vbuf pre_n sky130_fd_sc_hd__buf_2
xbsyn syn_in 0 0 vbuf vbuf readsyn sky130_fd_sc_hd__buf_2
xbrwl0 rwl0_in 0 0 vbuf vbuf rwl0 sky130_fd_sc_hd__buf_2
xbrwl1 rwl1_in 0 0 vbuf vbuf rwl1 sky130_fd_sc_hd__buf_2
* The read word lines come from kit buffers, with sharper edges than the row driver's, so the bitline sees the
* larger kick when RWL falls with ReadSyn. The capacitors stand for the other fifteen cells on each line.
crwl0 rwl0 0 40f
crwl1 rwl1 0 40f

* COLUMN
* CG, TG and SL sit at VSS in read. The fourteen unselected cells are erased, the worst case for a '0' read.
xcolumn vdd 0 0 0 csel 0 sbl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 column
vcsel csel 0 pwl(0 0 {t_power} 0 {t_power+1u} {vdd})
.ic v(fg0)={fg_erased} v(fg1)={fg_programmed} v(fg2)={fg_erased} v(fg3)={fg_erased} v(fg4)={fg_erased}
.ic v(fg5)={fg_erased} v(fg6)={fg_erased} v(fg7)={fg_erased} v(fg8)={fg_erased} v(fg9)={fg_erased}
.ic v(fg10)={fg_erased} v(fg11)={fg_erased} v(fg12)={fg_erased} v(fg13)={fg_erased} v(fg14)={fg_erased}
.ic v(fg15)={fg_erased}

* the other fifteen columns' select pairs, off, and the wire to the sense amplifier
xothers_n rbl_others 0 sbl 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 m=15
xothers_p rbl_others vdd sbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 m=15
crbl_others rbl_others 0 225f
csbl_wire sbl 0 10f

* SENSE AMPLIFIER AND DOUT LOAD
xsense vdd 0 sbl pre_n readsyn dout sense_amp
xload dout 0 0 vbuf vbuf dout_n sky130_fd_sc_hd__inv_1
cdout dout 0 10f

vmt_clock mt_clock 0 {t_clock}

.tran 1n {t_stop} 0 20n uic

.control
set num_threads=1
option method=gear
save v(readsyn) v(dout) v(vdd) v(mt_clock) v(fg0) v(fg1)
run
rusage traniter trantime

let t_clock = v(mt_clock)[0]
let period = 390.625e-9
let frames = 8
let half = vecmax(v(vdd)) / 2

* READS AND GLITCHES
* Frame k holds its bit from ReadSyn's fall at the pin to the next ReadSyn rise. DOUT is read one period after the fall,
* and a glitch is any crossing of VDD/2 by DOUT inside the hold.
let t = time
let syn_high = v(readsyn) gt half
let dout_high = v(dout) gt half
let wrong_reads = 0
let dout_glitches = 0
let disturb_worst = 0
let k = 0
while k lt frames
  let expected = 1 - (k - 2 * floor(k / 2))
  let t_cycle1 = t_clock + (4 * k + 1) * period
  let t_cycle2 = t_clock + (4 * k + 2) * period
  let t_next = t_clock + (4 * k + 5) * period
  let t_sample = t_clock + (4 * k + 3) * period
  let got = -1
  meas tran got find v(dout) at=$&t_sample
  if (got gt half) ne expected
    let wrong_reads = wrong_reads + 1
  end
  let after = (t ge t_cycle2 - 20e-9) * (t le t_next + 20e-9)
  let syn_fall = vecmin(t + (1 - after * (1 - syn_high)))
  let syn_back = vecmin(t + (1 - after * (t gt syn_fall) * syn_high))
  let hold = (t ge syn_fall) * (t lt syn_back)
  let level = vecmax(hold * (t le syn_fall + 1e-12) * dout_high)
  let flips = vecmax(hold * abs(dout_high - level))
  if syn_fall gt t_next
    let flips = 1
  end
  let dout_glitches = dout_glitches + flips
  let settled = vecmax(hold * abs(v(dout) - level * vecmax(v(vdd))))
  if settled gt disturb_worst
    let disturb_worst = settled
  end
  let k = k + 1
end
let dout_disturb_mv = 1000 * disturb_worst
print wrong_reads dout_glitches dout_disturb_mv

* FLOATING GATES
* Each read cell is compared between its second and last read at the same point of the frame. The first read
* charges the floating drain between Mr and Ms, which moves FG through the gate overlap by a few mV.
let t_one_first = t_clock + 11 * period
let t_one_last = t_clock + (4 * (frames - 2) + 3) * period
let t_zero_first = t_clock + 15 * period
let t_zero_last = t_clock + (4 * (frames - 1) + 3) * period
meas tran fg_one_first find v(fg0) at=$&t_one_first
meas tran fg_one_last find v(fg0) at=$&t_one_last
meas tran fg_zero_first find v(fg1) at=$&t_zero_first
meas tran fg_zero_last find v(fg1) at=$&t_zero_last
let fg_drift_mv = 1000 * max(abs(fg_one_last - fg_one_first), abs(fg_zero_last - fg_zero_first))
print fg_drift_mv
.endc
.end
