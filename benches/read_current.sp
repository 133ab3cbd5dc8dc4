macro supply current reading the alternating word of row 5 at 640 kb/s
.include ../circuits/diet_sense.spice
.include lib/sequencer_cosim.spice
.include lib/stored_state.spice

.param period=390.625n tedge=2n
.param t_power=1u t_vpp_on=12u
.param t_read=40u t_clock={t_read+period/2} t_stop={t_clock+80*period}

* SUPPLIES
* The macro alone is fed from vdd and vpp. The sequencer's buffers and the DOUT load run from vbuf.
* The run starts with every node at 0 and the supplies off, an exact standby point, so no operating point is solved.
vdd vdd 0 pwl(0 0 {t_power} 0 {t_power+10u} {vdd})
vpp vpp 0 pwl(0 0 {t_vpp_on} 0 {t_vpp_on+10u} {vpp})
vbuf vbuf 0 {vdd}

* HOST SIGNALS
vclk clk_src 0 pulse(0 {vdd} {t_clock} {tedge} {tedge} {period/2-tedge} {period})
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 30u 0 {30u+tedge} {vdd})
vmode0 mode0_src 0 pwl(0 0 {t_read} 0 {t_read+tedge} {vdd})
vrow_high row_high 0 {vdd}
vacol0 acol0_src 0 pulse(0 {vdd} {t_clock+10.5*period} {tedge} {tedge} {4*period-tedge} {8*period})
vacol1 acol1_src 0 pulse(0 {vdd} {t_clock+14.5*period} {tedge} {tedge} {8*period-tedge} {16*period})
vacol2 acol2_src 0 pulse(0 {vdd} {t_clock+22.5*period} {tedge} {tedge} {16*period-tedge} {32*period})
vacol3 acol3_src 0 pulse(0 {vdd} {t_clock+38.5*period} {tedge} {tedge} {32*period-tedge} {64*period})

* host driver impedance, row 5 addressed, DIN low
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rmode1 0 mode1 1k
rmode0 mode0_src mode0 1k
rarow3 0 a_row3 1k
rarow2 row_high a_row2 1k
rarow1 0 a_row1 1k
rarow0 row_high a_row0 1k
racol0 acol0_src a_col0 1k
racol1 acol1_src a_col1 1k
racol2 acol2_src a_col2 1k
racol3 acol3_src a_col3 1k
rdin15 0 din15 1k
rdin14 0 din14 1k
rdin13 0 din13 1k
rdin12 0 din12 1k
rdin11 0 din11 1k
rdin10 0 din10 1k
rdin9 0 din9 1k
rdin8 0 din8 1k
rdin7 0 din7 1k
rdin6 0 din6 1k
rdin5 0 din5 1k
rdin4 0 din4 1k
rdin3 0 din3 1k
rdin2 0 din2 1k
rdin1 0 din1 1k
rdin0 0 din0 1k

* SEQUENCER AND MACRO
xseq vbuf 0 clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0 pre_n readsyn rwl_en col3 col2 col1 col0 ready
+ sequencer_cosim
xdut vdd 0 vpp mode1 mode0 a_row3 a_row2 a_row1 a_row0 col3 col2 col1 col0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pre_n readsyn rwl_en dout diet_sense
xload dout 0 0 vbuf vbuf dout_n sky130_fd_sc_hd__inv_1
cdout dout 0 10f

vmt_clock mt_clock 0 {t_clock}

.option klu
.tran 10n {t_stop} 0 50n uic

.control
set num_threads=1
* Gear and no device bypass for the clocked read, with the usual trtol that XSPICE would cut to 1
option method=gear
set xtrtol=7
save i(vdd) i(vpp) v(dout) v(vdd) v(mt_clock)
run
let t_clock = v(mt_clock)[0]
let period = 390.625e-9

* Frames 2 to 17 read columns 2 to 15 and then 0 and 1, one whole word, well after the settle
let t_from = t_clock + (8 + 4 * 2) * period
let t_to = t_clock + (8 + 4 * 18) * period
meas tran q_vdd integ i(vdd) from=$&t_from to=$&t_to
meas tran q_vpp integ i(vpp) from=$&t_from to=$&t_to
let idd_vdd_ua = -1e6 * q_vdd / (t_to - t_from)
let idd_vpp_ua = -1e6 * q_vpp / (t_to - t_from)
let idd_ua = idd_vdd_ua + idd_vpp_ua

* WORD READ
* The current only counts if those frames read row 5's alternating word, a '1' in every odd column.
let half = vecmax(v(vdd)) / 2
let ones = 0
let bit_errors = 0
let k = 2
while k lt 18
  let expected = k - 2 * floor(k / 2)
  let t_sample = t_clock + (11 + 4 * k) * period
  let got = -1
  meas tran got find v(dout) at=$&t_sample
  let bit = got gt half
  let ones = ones + bit
  if bit ne expected
    let bit_errors = bit_errors + 1
  end
  let k = k + 1
end
if ones ne 8 or bit_errors ne 0
  echo "read_current: the averaged frames read $&ones ones with $&bit_errors wrong bits, not the alternating word"
  quit 1
end
print idd_ua idd_vdd_ua idd_vpp_ua ones
.endc
.end
