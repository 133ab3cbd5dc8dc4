cell window: ten writes of one row under the macro's write conditions, four data histories, three VPP levels
.include ../circuits/bitcell.spice
.model fnt fn_tunnel area=0.063e-12
.param te=50m tp=50m tr=2u gap=200u tw={te+tp+3*gap}
.param vcgi_drop=1.6

* WRITE TIMING
* Write k (0 to 9) erases from k*tw + gap and programs from k*tw + te + 2*gap. Levels are read in standby
* 100 us after each program pulse, at (k + 1)*tw - 100u.
.param tstop={10*tw}

* ONE ROW AT ONE VPP
* SL sits at VSS in erase and at VDD in program, as the power hold drives it. The program-inhibit level is VPP/2.
* Histories, one cell each, written ten times:
*   one    '1' every write (the erased level creeps)
*   zero   '0' every write
*   rise   '0' then '1' alternately, ending '1' (erase from a programmed bit)
*   fall   '1' then '0' alternately, ending '0' (program over a bit erased the write before)
* The erase-inhibited cell sits on another row of the column of 'one', so its CG is two diode drops below VPP during each
* erase and at VSS in program. It starts from the crept erased level.
.subckt window_set vw=5 fg_crept=1.3
.param vinh={vw/2}
xone cg tg_one 0 0 fg_one sl 0 bitcell
none fg_one tg_one fnt
xzero cg tg_zero 0 0 fg_zero sl 0 bitcell
nzero fg_zero tg_zero fnt
xrise cg tg_rise 0 0 fg_rise sl 0 bitcell
nrise fg_rise tg_rise fnt
xfall cg tg_fall 0 0 fg_fall sl 0 bitcell
nfall fg_fall tg_fall fnt
xinhibited cg_inhibited tg_one 0 0 fg_inhibited sl 0 bitcell
ninhibited fg_inhibited tg_one fnt

* erase pulse train on TG, program pulse train on CG and SL
verase erase 0 pulse(0 {vw} {gap} {tr} {tr} {te} {tw})
vprogram program 0 pulse(0 {vw} {te+2*gap} {tr} {tr} {tp} {tw})
vsl esl 0 pulse(0 {vdd} {te+2*gap-5u} {tr} {tr} {tp+10u} {tw})
vinhibit inhibit 0 pulse(0 {vinh} {te+2*gap} {tr} {tr} {tp} {tw})
vrise_data rise_data 0 pulse(0 1 {tw-50u} 1u 1u {tw} {2*tw})
vcg_inhibited ecg_inhibited 0 pulse(0 {vw-vcgi_drop} {gap} {tr} {tr} {te} {tw})
btg_one etg_one 0 v = v(erase) + v(inhibit)
btg_zero etg_zero 0 v = v(erase)
btg_rise etg_rise 0 v = v(erase) + v(inhibit) * v(rise_data)
btg_fall etg_fall 0 v = v(erase) + v(inhibit) * (1 - v(rise_data))
rcg program cg 1k
rsl esl sl 1k
rtg_one etg_one tg_one 1k
rtg_zero etg_zero tg_zero 1k
rtg_rise etg_rise tg_rise 1k
rtg_fall etg_fall tg_fall 1k
rcg_inhibited ecg_inhibited cg_inhibited 1k
.ic v(fg_one)=0 v(fg_zero)=0 v(fg_rise)=0 v(fg_fall)=0 v(fg_inhibited)={fg_crept}
.ends window_set

x475 window_set vw=4.75 fg_crept=1.0
x500 window_set vw={vpp} fg_crept=1.3
x525 window_set vw=5.25 fg_crept=1.55

.option chgtol=1e-18 abstol=1e-15 reltol=1e-4

* MEASUREMENT TIMES
vtw ntw 0 {tw}

.tran 1u {tstop} 0 20u

.control
set num_threads=1
save v(ntw) v(x475.fg_one) v(x475.fg_zero) v(x475.fg_rise) v(x475.fg_fall)
+ v(x500.fg_one) v(x500.fg_zero) v(x500.fg_rise) v(x500.fg_fall) v(x500.fg_inhibited) v(x500.sl)
+ v(x525.fg_one) v(x525.fg_zero) v(x525.fg_rise) v(x525.fg_fall) v(x525.fg_inhibited) v(x525.sl)
run
let tw = v(ntw)[0]
let t_first = tw - 100u
let t_second = 2 * tw - 100u
let t_last = 10 * tw - 100u

* LEVELS AFTER THE WRITES
foreach set x475 x500 x525
  meas tran erased_first find v({$set}.fg_one) at=$&t_first
  meas tran erased_second find v({$set}.fg_one) at=$&t_second
  meas tran erased_tenth find v({$set}.fg_one) at=$&t_last
  meas tran erased_after_zero find v({$set}.fg_rise) at=$&t_last
  meas tran programmed_first find v({$set}.fg_zero) at=$&t_first
  meas tran programmed_tenth find v({$set}.fg_zero) at=$&t_last
  meas tran programmed_after_one find v({$set}.fg_fall) at=$&t_last
  let erased_low = erased_first
  if erased_after_zero < erased_low
    let erased_low = erased_after_zero
  end
  let programmed_high = programmed_first
  if programmed_tenth > programmed_high
    let programmed_high = programmed_tenth
  end
  if programmed_after_one > programmed_high
    let programmed_high = programmed_after_one
  end
  let window = erased_low - programmed_high
  let creep_mv = 1000 * (erased_tenth - erased_first)
  echo "erased_low_$set = $&erased_low"
  echo "erased_tenth_$set = $&erased_tenth"
  echo "programmed_high_$set = $&programmed_high"
  echo "programmed_low_$set = $&programmed_tenth"
  echo "window_$set = $&window"
  echo "creep_mv_$set = $&creep_mv"
end

* READOUT GATE STRESS
* FG less SL over the run, on the crept bit of the programmed row and on the erase-inhibited bit
foreach set x500 x525
  let stress_program = vecmax(v({$set}.fg_one) - v({$set}.sl))
  let stress_erase_inhibit = vecmax(v({$set}.fg_inhibited) - v({$set}.sl))
  echo "gate_program_$set = $&stress_program"
  echo "gate_erase_inhibit_$set = $&stress_erase_inhibit"
end
.endc
.end
