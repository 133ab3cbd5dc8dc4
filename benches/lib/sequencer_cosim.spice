.subckt sequencer_cosim vbuf vss clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0 pre_n readsyn rwl_en col3 col2 col1 col0 ready

* input pin and wire estimate
cclk clk vss 3f
crst rst_n vss 3f
cmode1 mode1 vss 3f
cmode0 mode0 vss 3f
ccol3 a_col3 vss 3f
ccol2 a_col2 vss 3f
ccol1 a_col1 vss 3f
ccol0 a_col0 vss 3f

* INPUT BRIDGES
* Each input has two thresholds and a set-reset latch that holds between them, so ringing of less than 30 % of VDD
* makes no edge and the RTL never sees an unknown (an x on clk would count as a rising edge in Icarus).
aupper [clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0]
+ [clk_u rst_n_u mode1_u mode0_u a_col3_u a_col2_u a_col1_u a_col0_u] upper_threshold
alower [clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0]
+ [clk_l rst_n_l mode1_l mode0_l a_col3_l a_col2_l a_col1_l a_col0_l] lower_threshold
.model upper_threshold adc_bridge in_low={0.65*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p
.model lower_threshold adc_bridge in_low={0.35*vdd} in_high={0.35*vdd} rise_delay=10p fall_delay=10p
aenable enable pullup
.model pullup d_pullup
aholdclk clk_u ~clk_l enable NULL NULL clk_d NULL hold
aholdrst rst_n_u ~rst_n_l enable NULL NULL rst_n_d NULL hold
aholdmode1 mode1_u ~mode1_l enable NULL NULL mode1_d NULL hold
aholdmode0 mode0_u ~mode0_l enable NULL NULL mode0_d NULL hold
aholdcol3 a_col3_u ~a_col3_l enable NULL NULL a_col3_d NULL hold
aholdcol2 a_col2_u ~a_col2_l enable NULL NULL a_col2_d NULL hold
aholdcol1 a_col1_u ~a_col1_l enable NULL NULL a_col1_d NULL hold
aholdcol0 a_col0_u ~a_col0_l enable NULL NULL a_col0_d NULL hold
.model hold d_srlatch sr_delay=10p enable_delay=10p rise_delay=10p fall_delay=10p

* SEQUENCER RTL
* Ports go in the module's order, inputs first and buses MSB first. An output follows the clock edge that reached
* the RTL by the 1 ns delay. d_cosim places it by cutting the analog step to a third of the delay past that edge,
* which fails, and moves the output to the end of the step, wherever minbreak is longer than that.
aseq [clk_d rst_n_d mode1_d mode0_d a_col3_d a_col2_d a_col1_d a_col0_d]
+ [pre_n_d readsyn_d rwl_en_d col3_d col2_d col1_d col0_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/read_sequencer.vvp"] delay=1n

* OUTPUT BRIDGES
aout [pre_n_d readsyn_d rwl_en_d col3_d col2_d col1_d col0_d ready_d]
+ [pre_n_a readsyn_a rwl_en_a col3_a col2_a col1_a col0_a ready_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* OUTPUT BUFFERS
* Kit cells as transistors on their own supply, so that their current stays out of the macro's.
xbpre pre_n_a vss vss vbuf vbuf pre_n sky130_fd_sc_hd__buf_2
xbsyn readsyn_a vss vss vbuf vbuf readsyn sky130_fd_sc_hd__buf_2
xbrwl rwl_en_a vss vss vbuf vbuf rwl_en sky130_fd_sc_hd__buf_2
xbcol3 col3_a vss vss vbuf vbuf col3 sky130_fd_sc_hd__buf_2
xbcol2 col2_a vss vss vbuf vbuf col2 sky130_fd_sc_hd__buf_2
xbcol1 col1_a vss vss vbuf vbuf col1 sky130_fd_sc_hd__buf_2
xbcol0 col0_a vss vss vbuf vbuf col0 sky130_fd_sc_hd__buf_2
xbrdy ready_a vss vss vbuf vbuf ready sky130_fd_sc_hd__buf_2

.ends
