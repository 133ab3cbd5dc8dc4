.subckt column_driver vdd vss vpp a_col3 a_col2 a_col1 a_col0 erase program hold din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 tg15 tg14 tg13 tg12 tg11 tg10 tg9 tg8 tg7 tg6 tg5 tg4 tg3 tg2 tg1 tg0 csel15 csel14 csel13 csel12 csel11 csel10 csel9 csel8 csel7 csel6 csel5 csel4 csel3 csel2 csel1 csel0 cseln15 cseln14 cseln13 cseln12 cseln11 cseln10 cseln9 cseln8 cseln7 cseln6 cseln5 cseln4 cseln3 cseln2 cseln1 cseln0 busy_n

.subckt column_driver_slice vdd vss vpp rail pa pb erase program program_n idle hold din tg csel cseln busy_n

* COLUMN SELECT
xselect_p0 cseln pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xselect_p1 cseln pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xselect_n0 cseln pa select_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xselect_n1 select_0 pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xselect_inv_p csel cseln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xselect_inv_n csel cseln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* DATA LATCH
* Transparent while program is low, so DIN is captured as program rises. The keeper's clocked devices sit at the
* rails, so in hold the node between each pair is tied to its rail. With the clocked devices next to the latch node
* that node floated at a subthreshold level, and a long write step could solve it high and flip the latch.
xdata_in_p data_n din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xdata_in_n data_n din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlatch_tn latch program_n data_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlatch_tp latch program data_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlatch_out_p bit latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlatch_out_n bit latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xkeep_p1 keep_p program_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xkeep_p2 latch bit keep_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xkeep_n2 latch bit keep_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xkeep_n1 keep_n program vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* TG HIGH = ERASE OR (PROGRAM AND BIT)
xaoi_n1 up_n erase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xaoi_n2 up_n program aoi_ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series, minimum is enough
xaoi_n3 aoi_ns bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series
xaoi_p1 aoi_ps erase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xaoi_p2 up_n program aoi_ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xaoi_p3 up_n bit aoi_ps vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xup_inv_p up up_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xup_inv_n up up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* LEVEL SHIFTER
xshift_na shift_low up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VDD, must beat the pMOS at 1.4 V, ss, 0 C
xshift_nb shift_high up_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as shift_na
xshift_pa shift_low shift_high vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, about 10 uA so the nMOS win by 3x at ss
xshift_pb shift_high shift_low vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as shift_pa
xshift_reset shift_high hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold resets the shifter to TG = 0, gate at VPP level

* TG BUFFER
xtg_p tg shift_low rail vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 60 fF to VINH in well under 1 us despite body effect
xtg_n tg shift_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 60 fF to 0 in tens of ns
xtg_idle tg idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds TG with VPP off, gate at VDD level
xtg_busy busy_n tg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls busy_n low while TG is above about 1 V, thick for its VPP-level gate
.ends column_driver_slice

* ADDRESS PREDECODE
xlow_inv_hi_p a_col1_n a_col1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_inv_hi_n a_col1_n a_col1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_inv_lo_p a_col0_n a_col0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_inv_lo_n a_col0_n a_col0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand0_p0 pa0_n a_col1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand0_p1 pa0_n a_col0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand0_n0 pa0_n a_col1_n low_nand0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand0_n1 low_nand0_0 a_col0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_drv0_p pa0 pa0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xlow_drv0_n pa0 pa0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xlow_nand1_p0 pa1_n a_col1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand1_p1 pa1_n a_col0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand1_n0 pa1_n a_col1_n low_nand1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand1_n1 low_nand1_0 a_col0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_drv1_p pa1 pa1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xlow_drv1_n pa1 pa1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xlow_nand2_p0 pa2_n a_col1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand2_p1 pa2_n a_col0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand2_n0 pa2_n a_col1 low_nand2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand2_n1 low_nand2_0 a_col0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_drv2_p pa2 pa2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xlow_drv2_n pa2 pa2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xlow_nand3_p0 pa3_n a_col1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand3_p1 pa3_n a_col0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand3_n0 pa3_n a_col1 low_nand3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand3_n1 low_nand3_0 a_col0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_drv3_p pa3 pa3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xlow_drv3_n pa3 pa3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xhigh_inv_hi_p a_col3_n a_col3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_inv_hi_n a_col3_n a_col3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_inv_lo_p a_col2_n a_col2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_inv_lo_n a_col2_n a_col2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand0_p0 pb0_n a_col3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand0_p1 pb0_n a_col2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand0_n0 pb0_n a_col3_n high_nand0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand0_n1 high_nand0_0 a_col2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_drv0_p pb0 pb0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xhigh_drv0_n pb0 pb0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xhigh_nand1_p0 pb1_n a_col3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand1_p1 pb1_n a_col2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand1_n0 pb1_n a_col3_n high_nand1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand1_n1 high_nand1_0 a_col2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_drv1_p pb1 pb1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xhigh_drv1_n pb1 pb1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xhigh_nand2_p0 pb2_n a_col3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand2_p1 pb2_n a_col2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand2_n0 pb2_n a_col3 high_nand2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand2_n1 high_nand2_0 a_col2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_drv2_p pb2 pb2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xhigh_drv2_n pb2 pb2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xhigh_nand3_p0 pb3_n a_col3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand3_p1 pb3_n a_col2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand3_n0 pb3_n a_col3 high_nand3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand3_n1 high_nand3_0 a_col2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_drv3_p pb3 pb3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xhigh_drv3_n pb3 pb3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs

* MODE
xmode_nor_pa idle_raw erase mode_nor_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xmode_nor_pb mode_nor_1 program vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xmode_nor_na idle_raw erase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmode_nor_nb idle_raw program vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xidle_inv1_p write idle_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the next inverter
xidle_inv1_n write idle_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the next inverter
xidle_inv2_p idle write vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 TG pull-downs
xidle_inv2_n idle write vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 TG pull-downs
xprogram_inv1_p program_n program vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 latches
xprogram_inv1_n program_n program vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 latches
xprogram_inv2_p program_buf program_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 latches and AOIs
xprogram_inv2_n program_buf program_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 latches and AOIs
xerase_inv1_p erase_n erase vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xerase_inv1_n erase_n erase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xerase_inv2_p erase_buf erase_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 AOIs
xerase_inv2_n erase_buf erase_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 AOIs

* TG RAIL
* VPP through the switch in erase. In program the middle of a four-diode string, so VINH
* follows VPP/2 whatever the diode threshold. Otherwise the rail floats and draws nothing.
xrail_switch rail switch_low vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, 1 pF of TG to VPP in well under 1 us
xswitch_na switch_low erase_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VDD, must beat the pMOS at 1.4 V, ss, 0 C
xswitch_nb switch_high erase_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as switch_na
xswitch_pa switch_low switch_high vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, about 10 uA so the nMOS win by 3x at ss
xswitch_pb switch_high switch_low vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as switch_pa
xswitch_reset switch_high hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold opens the switch, gate at VPP level
* each diode in its own well, tied to its source, so the four drops match
xvinh_d1 vinh_1 vinh_1 vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, string current near 1 uA
xvinh_d2 rail rail vinh_1 vinh_1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as vinh_d1
xvinh_d3 vinh_3 vinh_3 rail rail sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as vinh_d1
xvinh_d4 vinh_4 vinh_4 vinh_3 vinh_3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as vinh_d1
xvinh_enable vinh_4 program_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, drops under 20 mV so VINH stays at VPP/2

* COLUMNS
xcolumn0 vdd vss vpp rail pa0 pb0 erase_buf program_buf program_n idle hold din0 tg0 csel0 cseln0 busy_n column_driver_slice
xcolumn1 vdd vss vpp rail pa1 pb0 erase_buf program_buf program_n idle hold din1 tg1 csel1 cseln1 busy_n column_driver_slice
xcolumn2 vdd vss vpp rail pa2 pb0 erase_buf program_buf program_n idle hold din2 tg2 csel2 cseln2 busy_n column_driver_slice
xcolumn3 vdd vss vpp rail pa3 pb0 erase_buf program_buf program_n idle hold din3 tg3 csel3 cseln3 busy_n column_driver_slice
xcolumn4 vdd vss vpp rail pa0 pb1 erase_buf program_buf program_n idle hold din4 tg4 csel4 cseln4 busy_n column_driver_slice
xcolumn5 vdd vss vpp rail pa1 pb1 erase_buf program_buf program_n idle hold din5 tg5 csel5 cseln5 busy_n column_driver_slice
xcolumn6 vdd vss vpp rail pa2 pb1 erase_buf program_buf program_n idle hold din6 tg6 csel6 cseln6 busy_n column_driver_slice
xcolumn7 vdd vss vpp rail pa3 pb1 erase_buf program_buf program_n idle hold din7 tg7 csel7 cseln7 busy_n column_driver_slice
xcolumn8 vdd vss vpp rail pa0 pb2 erase_buf program_buf program_n idle hold din8 tg8 csel8 cseln8 busy_n column_driver_slice
xcolumn9 vdd vss vpp rail pa1 pb2 erase_buf program_buf program_n idle hold din9 tg9 csel9 cseln9 busy_n column_driver_slice
xcolumn10 vdd vss vpp rail pa2 pb2 erase_buf program_buf program_n idle hold din10 tg10 csel10 cseln10 busy_n column_driver_slice
xcolumn11 vdd vss vpp rail pa3 pb2 erase_buf program_buf program_n idle hold din11 tg11 csel11 cseln11 busy_n column_driver_slice
xcolumn12 vdd vss vpp rail pa0 pb3 erase_buf program_buf program_n idle hold din12 tg12 csel12 cseln12 busy_n column_driver_slice
xcolumn13 vdd vss vpp rail pa1 pb3 erase_buf program_buf program_n idle hold din13 tg13 csel13 cseln13 busy_n column_driver_slice
xcolumn14 vdd vss vpp rail pa2 pb3 erase_buf program_buf program_n idle hold din14 tg14 csel14 cseln14 busy_n column_driver_slice
xcolumn15 vdd vss vpp rail pa3 pb3 erase_buf program_buf program_n idle hold din15 tg15 csel15 cseln15 busy_n column_driver_slice
.ends column_driver
