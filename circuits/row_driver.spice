.subckt row_driver vdd vss vpp a_row3 a_row2 a_row1 a_row0 erase program hold rwl_en cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 busy_n

.subckt row_driver_slice vdd vss vpp rail pa pb write erase erase_n idle hold rwl_en cg rwl busy_n

* DECODE
xsel_p0 sel_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xsel_p1 sel_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xsel_p2 sel_n write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xsel_n0 sel_n pa sel_0 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ series stack
xsel_n1 sel_0 pb sel_1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ series stack
xsel_n2 sel_1 write vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ series stack
xsel_inv_p sel sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xsel_inv_n sel sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* CG HIGH = SELECTED XOR ERASE
xxor_p1 up_n sel_n xor_p1s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xxor_p2 xor_p1s erase_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xxor_p3 up_n sel xor_p3s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xxor_p4 xor_p3s erase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xxor_n1 up_n sel xor_n1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series, nMOS strong enough at minimum
xxor_n2 xor_n1s erase_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series
xxor_n3 up_n sel_n xor_n3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series
xxor_n4 xor_n3s erase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two in series
xup_inv_p up up_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xup_inv_n up up_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* LEVEL SHIFTER
xshift_na shift_low up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VDD, must beat the pMOS at 1.4 V, ss, 0 C
xshift_nb shift_high up_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as shift_na
xshift_pa shift_low shift_high vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, about 10 uA so the nMOS win by 3x at ss
xshift_pb shift_high shift_low vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as shift_pa
xshift_reset shift_high hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold resets the shifter to CG = 0, gate at VPP level

* CG BUFFER
xcg_p cg shift_low rail vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 200 fF to VCGI in well under 1 us
xcg_n cg shift_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, 200 fF to 0 in under 100 ns
xcg_idle cg idle vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds CG with VPP off, gate at VDD level
xcg_busy busy_n cg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls busy_n low while CG is above about 1 V, thick for its VPP-level gate

* RWL DRIVER
xrwl_p0 rwl_n pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xrwl_p1 rwl_n pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xrwl_p2 rwl_n rwl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xrwl_p3 rwl_n idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xrwl_n0 rwl_n pa rwl_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack
xrwl_n1 rwl_0 pb rwl_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack
xrwl_n2 rwl_1 rwl_en rwl_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack
xrwl_n3 rwl_2 idle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack
xrwl_inv_p rwl rwl_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 40 fF in a few ns
xrwl_inv_n rwl rwl_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 40 fF in a few ns
.ends row_driver_slice

* ADDRESS PREDECODE
xlow_inv_hi_p a_row1_n a_row1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_inv_hi_n a_row1_n a_row1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_inv_lo_p a_row0_n a_row0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_inv_lo_n a_row0_n a_row0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand0_p0 pa0_n a_row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand0_p1 pa0_n a_row0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand0_n0 pa0_n a_row1_n low_nand0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand0_n1 low_nand0_0 a_row0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_drv0_p pa0 pa0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xlow_drv0_n pa0 pa0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xlow_nand1_p0 pa1_n a_row1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand1_p1 pa1_n a_row0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand1_n0 pa1_n a_row1_n low_nand1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand1_n1 low_nand1_0 a_row0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_drv1_p pa1 pa1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xlow_drv1_n pa1 pa1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xlow_nand2_p0 pa2_n a_row1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand2_p1 pa2_n a_row0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand2_n0 pa2_n a_row1 low_nand2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand2_n1 low_nand2_0 a_row0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_drv2_p pa2 pa2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xlow_drv2_n pa2 pa2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xlow_nand3_p0 pa3_n a_row1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand3_p1 pa3_n a_row0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xlow_nand3_n0 pa3_n a_row1 low_nand3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_nand3_n1 low_nand3_0 a_row0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xlow_drv3_p pa3 pa3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xlow_drv3_n pa3 pa3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xhigh_inv_hi_p a_row3_n a_row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_inv_hi_n a_row3_n a_row3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_inv_lo_p a_row2_n a_row2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_inv_lo_n a_row2_n a_row2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand0_p0 pb0_n a_row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand0_p1 pb0_n a_row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand0_n0 pb0_n a_row3_n high_nand0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand0_n1 high_nand0_0 a_row2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_drv0_p pb0 pb0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xhigh_drv0_n pb0 pb0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xhigh_nand1_p0 pb1_n a_row3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand1_p1 pb1_n a_row2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand1_n0 pb1_n a_row3_n high_nand1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand1_n1 high_nand1_0 a_row2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_drv1_p pb1 pb1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xhigh_drv1_n pb1 pb1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xhigh_nand2_p0 pb2_n a_row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand2_p1 pb2_n a_row2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand2_n0 pb2_n a_row3 high_nand2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand2_n1 high_nand2_0 a_row2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_drv2_p pb2 pb2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xhigh_drv2_n pb2 pb2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs
xhigh_nand3_p0 pb3_n a_row3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand3_p1 pb3_n a_row2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xhigh_nand3_n0 pb3_n a_row3 high_nand3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_nand3_n1 high_nand3_0 a_row2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhigh_drv3_p pb3 pb3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives four NANDs
xhigh_drv3_n pb3 pb3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives four NANDs

* MODE
xmode_nor_pa idle_raw erase mode_nor_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xmode_nor_pb mode_nor_1 program vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
xmode_nor_na idle_raw erase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmode_nor_nb idle_raw program vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xidle_inv1_p write idle_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 NANDs
xidle_inv1_n write idle_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives 16 NANDs
xidle_inv2_p idle write vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 NANDs and 16 CG pull-downs
xidle_inv2_n idle write vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 NANDs and 16 CG pull-downs
xerase_inv1_p erase_n erase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 XORs
xerase_inv1_n erase_n erase vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 XORs
xerase_inv2_p erase_buf erase_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 XORs
xerase_inv2_n erase_buf erase_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives 16 XORs
xprogram_inv_p program_n program vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, L 0.25 for leakage
xprogram_inv_n program_n program vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* VCGI RAIL
* In erase the rail sits two diodes below VPP, with the bleed setting the diode current, so an erased bit that has
* crept over many rewrites keeps Mr's gate under 5.5 V on the inhibited rows at VPP 5.25 V.
* In program the switch ties it to VPP. Otherwise it floats near VPP and draws nothing.
xrail_diode1 rail_mid rail_mid vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, keeps each drop under 1 V at ss
xrail_diode2 rail rail rail_mid rail_mid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as rail_diode1, in its own well
xrail_bleed1 rail erase rail_bleed vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ two long devices, about 0.4 uA at 1.8 V, only in erase
xrail_bleed2 rail_bleed erase vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as rail_bleed1
xrail_switch rail switch_low vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, 3 pF of CG to VPP in well under 1 us
xswitch_na switch_low program vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VDD, must beat the pMOS at 1.4 V, ss, 0 C
xswitch_nb switch_high program_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as switch_na
xswitch_pa switch_low switch_high vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, about 10 uA so the nMOS win by 3x at ss
xswitch_pb switch_high switch_low vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as switch_pa
xswitch_reset switch_high hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hold opens the switch, gate at VPP level

* ROWS
xrow0 vdd vss vpp rail pa0 pb0 write erase_buf erase_n idle hold rwl_en cg0 rwl0 busy_n row_driver_slice
xrow1 vdd vss vpp rail pa1 pb0 write erase_buf erase_n idle hold rwl_en cg1 rwl1 busy_n row_driver_slice
xrow2 vdd vss vpp rail pa2 pb0 write erase_buf erase_n idle hold rwl_en cg2 rwl2 busy_n row_driver_slice
xrow3 vdd vss vpp rail pa3 pb0 write erase_buf erase_n idle hold rwl_en cg3 rwl3 busy_n row_driver_slice
xrow4 vdd vss vpp rail pa0 pb1 write erase_buf erase_n idle hold rwl_en cg4 rwl4 busy_n row_driver_slice
xrow5 vdd vss vpp rail pa1 pb1 write erase_buf erase_n idle hold rwl_en cg5 rwl5 busy_n row_driver_slice
xrow6 vdd vss vpp rail pa2 pb1 write erase_buf erase_n idle hold rwl_en cg6 rwl6 busy_n row_driver_slice
xrow7 vdd vss vpp rail pa3 pb1 write erase_buf erase_n idle hold rwl_en cg7 rwl7 busy_n row_driver_slice
xrow8 vdd vss vpp rail pa0 pb2 write erase_buf erase_n idle hold rwl_en cg8 rwl8 busy_n row_driver_slice
xrow9 vdd vss vpp rail pa1 pb2 write erase_buf erase_n idle hold rwl_en cg9 rwl9 busy_n row_driver_slice
xrow10 vdd vss vpp rail pa2 pb2 write erase_buf erase_n idle hold rwl_en cg10 rwl10 busy_n row_driver_slice
xrow11 vdd vss vpp rail pa3 pb2 write erase_buf erase_n idle hold rwl_en cg11 rwl11 busy_n row_driver_slice
xrow12 vdd vss vpp rail pa0 pb3 write erase_buf erase_n idle hold rwl_en cg12 rwl12 busy_n row_driver_slice
xrow13 vdd vss vpp rail pa1 pb3 write erase_buf erase_n idle hold rwl_en cg13 rwl13 busy_n row_driver_slice
xrow14 vdd vss vpp rail pa2 pb3 write erase_buf erase_n idle hold rwl_en cg14 rwl14 busy_n row_driver_slice
xrow15 vdd vss vpp rail pa3 pb3 write erase_buf erase_n idle hold rwl_en cg15 rwl15 busy_n row_driver_slice
.ends row_driver
