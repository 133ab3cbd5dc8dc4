cell window: ten writes of one row under the macro's write conditions, four data histories, each VPP and pulse length
.include ../circuits/bitcell.spice
.model fnt fn_tunnel area=0.063e-12
.param tr=2u gap=200u vcgi_drop=1.6

* ONE ROW AT ONE VPP AND ONE PULSE LENGTH
* Write k (0 to 9) erases from k*tw + gap and programs from k*tw + te + 2*gap. Levels are read in standby 100 us
* after each program pulse, at (k + 1)*tw - 100u.
* SL sits at VSS in erase and at VDD in program, as the power hold drives it. The program-inhibit level is VPP/2.
* Histories, one cell each, written ten times:
*   one    '1' every write (the erased level creeps)
*   zero   '0' every write
*   rise   '0' then '1' alternately, ending '1' (erase from a programmed bit)
*   fall   '1' then '0' alternately, ending '0' (program over a bit erased the write before)
* Two more cells sit on another row of the column of 'one', so their CG is two diode drops below VPP in each erase
* and at VSS in program while their TG follows 'one'. One starts at the crept erased level, the other at the deepest
* programmed level that the set leaves, and both show what the writes of another row do to a stored bit.
.subckt window_set vw=5 te=50m tp=50m fg_crept=1.3 fg_deep=-0.2
.param vinh={vw/2} tw={te+tp+3*gap}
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
xinhibited_zero cg_inhibited tg_one 0 0 fg_inhibited_zero sl 0 bitcell
ninhibited_zero fg_inhibited_zero tg_one fnt

* ten pulses of each kind, then standby
verase erase 0 pulse(0 {vw} {gap} {tr} {tr} {te} {tw} 10)
vprogram program 0 pulse(0 {vw} {te+2*gap} {tr} {tr} {tp} {tw} 10)
vsl esl 0 pulse(0 {vdd} {te+2*gap-5u} {tr} {tr} {tp+10u} {tw} 10)
vinhibit inhibit 0 pulse(0 {vinh} {te+2*gap} {tr} {tr} {tp} {tw} 10)
vrise_data rise_data 0 pulse(0 1 {tw-50u} 1u 1u {tw} {2*tw} 5)
vcg_inhibited ecg_inhibited 0 pulse(0 {vw-vcgi_drop} {gap} {tr} {tr} {te} {tw} 10)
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
vtw ntw 0 {tw}
.ic v(fg_one)=0 v(fg_zero)=0 v(fg_rise)=0 v(fg_fall)=0 v(fg_inhibited)={fg_crept} v(fg_inhibited_zero)={fg_deep}
.ends window_set

* PULSE TABLE
* 400 ms pulses for any VPP from 4.75 to 5.25 V, 50 ms where the host holds VPP at 5.0 V or above
x475 window_set vw=4.75 te=400m tp=400m fg_crept=1.3 fg_deep=-0.4
x500_long window_set vw={vpp} te=400m tp=400m fg_crept=1.45 fg_deep=-0.8
x525_long window_set vw=5.25 te=400m tp=400m fg_crept=1.55 fg_deep=-1.1
x500 window_set vw={vpp} te={vpp < 4.99 ? 400m : 50m} tp={vpp < 4.99 ? 400m : 50m} fg_crept=1.3 fg_deep=-0.2
x525 window_set vw=5.25 te=50m tp=50m fg_crept=1.55 fg_deep=-0.7

* The stored charge is a few fC and the late tunnelling current under 1 pA, so chgtol and abstol are tight. The step
* cap of 200 us left every level within 0.3 mV of a run at 20 us, at ss, in a seventh of the time.
.option chgtol=1e-18 abstol=1e-15 reltol=1e-4
.tran 1u 8.01 0 200u

.control
set num_threads=1
foreach set x475 x500_long x525_long x500 x525
  save v({$set}.ntw) v({$set}.fg_one) v({$set}.fg_zero) v({$set}.fg_rise) v({$set}.fg_fall)
  save v({$set}.fg_inhibited) v({$set}.fg_inhibited_zero) v({$set}.sl)
end
run

* LEVELS AFTER THE WRITES
let t_end = time[length(time) - 1]
foreach set x475 x500_long x525_long x500 x525
  let tw = v({$set}.ntw)[0]
  let t_first = tw - 100u
  let t_last = 10 * tw - 100u
  if t_last > t_end
    echo "the run ends before the tenth write of $set"
    quit 1
  end
  meas tran erased_first find v({$set}.fg_one) at=$&t_first
  meas tran erased_tenth find v({$set}.fg_one) at=$&t_last
  meas tran erased_after_zero find v({$set}.fg_rise) at=$&t_last
  meas tran programmed_first find v({$set}.fg_zero) at=$&t_first
  meas tran programmed_tenth find v({$set}.fg_zero) at=$&t_last
  meas tran programmed_after_one find v({$set}.fg_fall) at=$&t_last
  meas tran inhibited_end find v({$set}.fg_inhibited) at=$&t_last
  meas tran inhibited_zero_end find v({$set}.fg_inhibited_zero) at=$&t_last
  let inhibited_start = v({$set}.fg_inhibited)[0]
  let inhibited_zero_start = v({$set}.fg_inhibited_zero)[0]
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
  let disturb_erased_mv = 100 * (inhibited_end - inhibited_start)
  let disturb_programmed_mv = 100 * (inhibited_zero_end - inhibited_zero_start)
  let stress_program = vecmax(v({$set}.fg_one) - v({$set}.sl))
  let stress_erase_inhibit = vecmax(v({$set}.fg_inhibited) - v({$set}.sl))
  let erased_low_$set = erased_low
  let erased_tenth_$set = erased_tenth
  let programmed_high_$set = programmed_high
  let gate_program_$set = stress_program
  let gate_erase_inhibit_$set = stress_erase_inhibit
  echo "erased_low_$set = $&erased_low"
  echo "erased_tenth_$set = $&erased_tenth"
  echo "programmed_high_$set = $&programmed_high"
  echo "programmed_low_$set = $&programmed_tenth"
  echo "window_$set = $&window"
  echo "creep_mv_$set = $&creep_mv"
  echo "disturb_erased_mv_$set = $&disturb_erased_mv"
  echo "disturb_programmed_mv_$set = $&disturb_programmed_mv"
  echo "gate_program_$set = $&stress_program"
  echo "gate_erase_inhibit_$set = $&stress_erase_inhibit"
end

* WORST OF EACH VPP
* Every pulse length that the table allows at a VPP is held to the levels that the read benches start from.
let erased_low_4v75 = erased_low_x475
let programmed_high_4v75 = programmed_high_x475
let erased_low_5v0 = erased_low_x500
if erased_low_x500_long < erased_low_5v0
  let erased_low_5v0 = erased_low_x500_long
end
let programmed_high_5v0 = programmed_high_x500
if programmed_high_x500_long > programmed_high_5v0
  let programmed_high_5v0 = programmed_high_x500_long
end
let erased_low_5v25 = erased_low_x525
if erased_low_x525_long < erased_low_5v25
  let erased_low_5v25 = erased_low_x525_long
end
let programmed_high_5v25 = programmed_high_x525
if programmed_high_x525_long > programmed_high_5v25
  let programmed_high_5v25 = programmed_high_x525_long
end

* The crept level is held to the start level of the erase-inhibited bits here and in gate_stress
let crept_5v25 = erased_tenth_x525
if erased_tenth_x525_long > crept_5v25
  let crept_5v25 = erased_tenth_x525_long
end
let gate_max_5v25 = gate_program_x525
foreach figure gate_program_x525_long gate_erase_inhibit_x525 gate_erase_inhibit_x525_long
  if $figure > gate_max_5v25
    let gate_max_5v25 = $figure
  end
end
print erased_low_4v75 programmed_high_4v75 erased_low_5v0 programmed_high_5v0 erased_low_5v25 programmed_high_5v25
print crept_5v25 gate_max_5v25
.endc
.end
