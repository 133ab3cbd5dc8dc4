.subckt sequencer_cosim vbuf vss clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0 pre_n readsyn rwl_en col3 col2 col1 col0 ready

* INPUT BRIDGES
* One threshold at mid-supply, because an unknown on clk would count as an edge in Icarus.
ain [clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0]
+ [clk_d rst_n_d mode1_d mode0_d a_col3_d a_col2_d a_col1_d a_col0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* input pin and wire estimate
cclk clk vss 3f
crst rst_n vss 3f
cmode1 mode1 vss 3f
cmode0 mode0 vss 3f
ccol3 a_col3 vss 3f
ccol2 a_col2 vss 3f
ccol1 a_col1 vss 3f
ccol0 a_col0 vss 3f

* SEQUENCER RTL
* The RTL's 10 ns time unit moves its output edges by up to 10 ns against the clock edge that caused them.
* Ports go in the module's order, inputs first and buses MSB first.
aseq [clk_d rst_n_d mode1_d mode0_d a_col3_d a_col2_d a_col1_d a_col0_d]
+ [pre_n_d readsyn_d rwl_en_d col3_d col2_d col1_d col0_d ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/read_sequencer.vvp"]

* OUTPUT BRIDGES
aout [pre_n_d readsyn_d rwl_en_d col3_d col2_d col1_d col0_d ready_d]
+ [pre_n_a readsyn_a rwl_en_a col3_a col2_a col1_a col0_a ready_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n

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
