.subckt power_hold vdd vss vpp mode1 mode0 erase program hold sl busy_n

* VDD SENSE STRING
* Four diodes and a pMOS gated by VDD share VPP - VDD, so each device sits near 0.64 V and the
* string leaks well under 1 nA once VDD is up. When VDD falls, every device gains (VDD drop)/5.
* Each device sits in its own well, tied to its source, so all five share one threshold
xd1 s1 s1 vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to cut the string current at ff
xd2 s2 s2 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xd1
xd3 s3 s3 s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xd1
xd4 s4 s4 s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xd1
xsense sense vdd s4 s4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the diodes so each takes a fifth

* VDD PULL-DOWN
* The diode under the VDD-gated nMOS lets the string win below about 1.0 V, two nMOS thresholds.
xgate sense vdd tail vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, nA suffice against the string
xtail tail tail vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, sets the second threshold

* HOLD LATCH
* The string sets the latch while VDD is low, VDD itself resets it, so neither state draws current.
xlatch_pa set hold_raw vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, a few uA even at Vsg = 5 V
xlatch_pb hold_raw set vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xlatch_pa
xlatch_na set sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driven by the string node, several volts when VDD is low
xlatch_nb hold_raw vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, its ratio to xlatch_pb sets the rising trip near 1.1 V

* HOLD BUFFER
xhold_p1 hold_n hold_raw vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate
xhold_n1 hold_n hold_raw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one gate
xhold_p2 hold hold_n vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 reset gates and wire, under 100 ns
xhold_n2 hold hold_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xhold_p2

* VDD GOOD
* Ratioed on purpose: the weak pull-up only fights while hold is high, during a ramp or a dip.
xgood_pu good_raw vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the fight to about 1 uA
xgood_pd good_raw hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum, beats the pull-up at any VDD, thick for its VPP-level gate
xgood_p1 good_n good_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xgood_n1 good_n good_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xgood_p2 good good_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xgood_n2 good good_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* MODE DECODE
xmode_p0 mode0_n mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xmode_n0 mode0_n mode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* erase = mode1 & !mode0 & good
xer_pa erase_n mode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xer_pb erase_n mode0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xer_pc erase_n good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xer_na erase_n mode1 er1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series
xer_nb er1 mode0_n er2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series
xer_nc er2 good vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series
xer_p erase erase_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives both drivers
xer_n erase erase_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives both drivers

* program = mode1 & mode0 & good, and SL up
xpr_pa program_n mode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xpr_pb program_n mode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xpr_pc program_n good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xpr_na program_n mode1 pr1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series
xpr_nb pr1 mode0 pr2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series
xpr_nc pr2 good vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ three in series
xpr_p program_raw program_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the SL control
xpr_n program_raw program_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the SL control

* The drivers see program only once SL is up, because a CG that rises ahead of SL puts an erased bit's whole FG
* across Mr's gate oxide. The SL sense trips near 0.7 VDD.
xsl_sense_p sl_low sl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ strong, with the long nMOS it skews the trip high
xsl_sense_n sl_low sl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, weak
xgo_pa program_1 program_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, drives both drivers
xgo_pb program sl_low program_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, drives both drivers
xgo_na program program_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives both drivers
xgo_nb program sl_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives both drivers

* SOURCE LINE
* SL lifts every Mr source to VDD in program, so the erased bits of the selected row never put more than FG - VDD
* across Mr's gate oxide, and it stays up after program until every CG and TG is back near VSS (busy_n high).
* SL stays at VSS in erase, because its coupling onto FG would lower the erased level by about 50 mV.
* Between writes it is the cells' read ground.
xbusy_pu busy_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA, only while a word line or bitline is high
xheld_pa held_1 busy_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xheld_pb held erase held_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xheld_na held busy_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xheld_nb held erase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xidle_pa idle_1 held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xidle_pb idle program_raw idle_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xidle_na idle held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xidle_nb idle program_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsl_p sl idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ charges about 1 pF of SL in well under 1 us
xsl_n sl idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 mV at the largest read current, 7 uA at ff
.ends power_hold
