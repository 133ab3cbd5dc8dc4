.subckt power_hold vdd vss vpp mode1 mode0 erase program hold sl busy_n

* VDD-GOOD REFERENCE
* A ladder of thick nMOS diodes divides VPP. Every diode is the same device type at the same current, so the levels
* on the ladder follow VPP and cancel the nMOS threshold. Each of the six long diodes sits in its own p-well over deep
* n-well, tied to its source, so that none sees body effect. The replica between bias and level is the twin of xsense
* and shares its substrate well.
* The ladder carries only tens of pA at 0 C, so MIM capacitors across the elements, sized against each element's
* drop, set the levels while VPP ramps and keep xsense's gate charge from moving bias when VDD moves.
xladder_top ladder_top ladder_top vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirror reference, twin of one xload copy
xladder1 ladder_top ladder_top ladder_1 ladder_1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, keeps the standby current under 5 nA at sf, 70 C, VPP 5.25 V
xladder2 ladder_1 ladder_1 ladder_2 ladder_2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xladder1
xladder3 ladder_2 ladder_2 ladder_3 ladder_3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xladder1
xladder4 ladder_3 ladder_3 bias bias sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xladder1
xreplica bias bias level vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same size and well as xsense
xladder5 level level ladder_5 ladder_5 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ longer than xladder1, lifts level about 40 mV
xladder6 ladder_5 ladder_5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xladder5
xcap_top vpp ladder_top sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ about 90 fF, 0.68 V drop
xcap1 ladder_top ladder_1 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 $ about 110 fF, 0.56 V drop
xcap2 ladder_1 ladder_2 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 $ as xcap1
xcap3 ladder_2 ladder_3 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 $ as xcap1
xcap4 ladder_3 bias sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 $ as xcap1
xcap_replica bias level sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9 $ about 70 fF, 0.88 V drop
xcap5 level ladder_5 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ about 100 fF, 0.60 V drop
xcap6 ladder_5 vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ as xcap5

* VDD SENSE
* xsense has its source at VDD and its gate one replica drop above level. It starts to sink xload's current once VDD
* falls to about level, less the offset of the 12:1 current ratio, and draws nothing from VPP while VDD is well
* above that. Its p-well is tied to VSS, not to its source, because compare falls below VDD once VPP is removed.
xload load_source ladder_top vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 m=12 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twelve ladder currents, only while xsense conducts
xload_cascode compare ladder_1 load_source load_source sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hides xload's drains from compare
xsense compare bias vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ twin of xreplica
xlow_p low_supply compare vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small gate on compare
xlow_n low_supply compare vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgood_vpp_p supply_good low_supply vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xgood_vpp_n supply_good low_supply vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* HOLD LATCH
* The latch turns the sense into a full VPP swing. Its weaker set side makes it power up holding, and the release
* path needs VDD as well, so nothing releases the hold while VDD is absent.
xlatch_pa1 set_mid hold_raw vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series, half of xlatch_pb
xlatch_pa2 set hold_raw set_mid vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xlatch_pa1
xlatch_pb hold_raw set vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, a few uA even at Vsg = 5 V
xlatch_na set low_supply vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats the two-pMOS stack with margin
xlatch_nb hold_raw supply_good reset_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, with xlatch_nc sinks 55 uA against 3.4 uA of xlatch_pb at VDD 1.0 V, ss, 0 C
xlatch_nc reset_mid vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xlatch_nb, gate at VDD level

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
