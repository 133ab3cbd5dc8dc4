sense amplifier alone: a '0' read then a '1' read of one bit cell each, access and static reference current
.include ../circuits/bitcell.spice
.include ../circuits/sense_amp.spice
.param tc=390.625n tr=1n
.param tb0=100n tb1={tb0+4*tc}
.param fg_erased=0.990 fg_programmed=0.135

* SUPPLIES
* The sense amplifier has its own source, so that its current is measured alone.
vdd vdd 0 {vdd}
vsa vdd_sa 0 {vdd}
vbuf vbuf 0 {vdd}
vlow low 0 0

* CONTROLS
* Each bit is four clock cycles: precharge, ReadSyn with the word line, two idle.
vpre epre 0 pwl(0 0 {tb0+tc} 0 {tb0+tc+tr} {vdd} {tb1} {vdd} {tb1+tr} 0 {tb1+tc} 0 {tb1+tc+tr} {vdd})
vread eread 0 pwl(0 0 {tb0+tc} 0 {tb0+tc+tr} {vdd} {tb0+2*tc} {vdd} {tb0+2*tc+tr} 0
+ {tb1+tc} 0 {tb1+tc+tr} {vdd} {tb1+2*tc} {vdd} {tb1+2*tc+tr} 0)
vrwl0 erwl0 0 pwl(0 0 {tb0+tc} 0 {tb0+tc+tr} {vdd} {tb0+2*tc} {vdd} {tb0+2*tc+tr} 0)
vrwl1 erwl1 0 pwl(0 0 {tb1+tc} 0 {tb1+tc+tr} {vdd} {tb1+2*tc} {vdd} {tb1+2*tc+tr} 0)

* sequencer output buffers, as in the macro
xbpre epre 0 0 vbuf vbuf pre_n sky130_fd_sc_hd__buf_2
xbread eread 0 0 vbuf vbuf readsyn sky130_fd_sc_hd__buf_2
xbrwl0 erwl0 0 0 vbuf vbuf rwl0 sky130_fd_sc_hd__buf_2
xbrwl1 erwl1 0 0 vbuf vbuf rwl1 sky130_fd_sc_hd__buf_2

* CELLS
* cell 0 holds '0' and cell 1 holds '1'; CG, TG and SL are at VSS in read
rcg low cg 1k
rtg low tg 1k
xcell0 cg tg rwl0 sbl fg0 0 0 bitcell
xcell1 cg tg rwl1 sbl fg1 0 0 bitcell
* column select, the other columns' selects and the SBL wire, estimate
csbl sbl 0 60f

* SENSE AMPLIFIER
xsense vdd_sa 0 sbl pre_n readsyn dout sense_amp
* output wire, estimate, and the next stage
cdout dout 0 10f
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_1

* STORED DATA
* Worst levels left by the datasheet pulses over the five corners (cell window bench), set in standby:
* the lowest erased level and the highest programmed level.
.ic v(fg0)={fg_programmed} v(fg1)={fg_erased}

* TIMES
vt0 nt0 0 {tb0+tc}
vt1 nt1 0 {tb1+tc}
vtc ntc 0 {tc}

.tran 0.2n {tb1+4*tc}

.control
set num_threads=1
run
let tc = v(ntc)[0]
let t_zero = v(nt0)[0]
let t_one = v(nt1)[0]
let half = v(vdd)[0] / 2
let zero_end = t_zero + tc
let one_end = t_one + tc

* decisions, latched at the end of each ReadSyn
meas tran dout_zero find v(dout) at=$&zero_end
meas tran dout_one find v(dout) at=$&one_end
let read_errors = 0
if dout_zero > half
  let read_errors = read_errors + 1
end
if dout_one < half
  let read_errors = read_errors + 1
end
if read_errors > 0
  echo "wrong decision in the '0' or the '1' read"
  quit 1
end

* access, ReadSyn at 50 % to DOUT at 50 %
meas tran t_readsyn when v(readsyn)=$&half rise=1 td=$&t_one
meas tran t_dout when v(dout)=$&half rise=1 td=$&t_one
let access_ns = 1e9 * (t_dout - t_readsyn)

* Static current is averaged over the last 100 ns of ReadSyn, because trapezoidal integration rings
* in the instantaneous supply current.
let t_from = one_end - 110n
let t_to = one_end - 10n
if t_dout > t_from
  echo "DOUT resolved too late for the static window"
  quit 1
end
meas tran isupply avg i(vsa) from=$&t_from to=$&t_to
let iref_static_na = -1e9 * isupply

meas tran fg_start find v(fg1) at=1n
meas tran fg_end find v(fg1) at=$&one_end
let fg_drift_mv = 1000 * (fg_end - fg_start)
print read_errors access_ns iref_static_na fg_start fg_drift_mv
.endc
.end
