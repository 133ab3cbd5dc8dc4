.subckt sense_amp vdd vss sbl pre_n readsyn dout

* PRECHARGE AND CLAMP
* weak, since the precharge charge is drawn every bit
xpre clamp_top pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* low threshold keeps the clamp above the trip at 1.3 V
xclamp clamp_top vdd sbl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* REFERENCE
* Three long thick-oxide pMOS with their gates at VSS. A thin-oxide string at minimum width gives about
* 280 nA at fs, 1.95 V, over half the weakest cell current. Each device is L=45, simulated as three
* L=15 segments because the kit's model bins stop at L=20.
* Short switches at both ends cut the string off after a '1', so its channel charge is kept between reads.
* The string feeds SBL through the clamp, so a run of '0' reads cannot pump SBL above the clamp level and every
* read starts from the same bitline voltage.
xread ref_a readsyn_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xfeedback ref_b decision ref_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring1a ref_1 vss ref_b vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring1b ref_2 vss ref_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring1c ref_3 vss ref_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring2a ref_4 vss ref_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring2b ref_5 vss ref_4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring2c ref_6 vss ref_5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring3a ref_7 vss ref_6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring3b ref_8 vss ref_7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xstring3c ref_e vss ref_8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xfeedback_low clamp_top decision ref_e vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* DECISION
* long, limits the crowbar current while SBL sits at the clamp
xdecp decision sbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdecn decision sbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* DOUT LATCH
xrsp readsyn_n readsyn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrsn readsyn_n readsyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpassn decision readsyn held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpassp decision readsyn_n held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xheldp held_n held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xheldn held_n held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* drives the output wire
xoutp dout held_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
xoutn dout held_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkeepn dout readsyn_n held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkeepp dout readsyn held vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends sense_amp
