sequencer demo: the RTL in Icarus through d_cosim, kit buffers on its outputs, reading bits 0 to 3
.include lib/sequencer_cosim.spice

.param period=390.625n tedge=2n
.param tentry=1.175u

* SUPPLIES
vbuf vbuf 0 {vdd}

* HOST SIGNALS
* The clock's first rising edge is at 100 ns. Read entry and each column change come between edges.
* RST_N starts high and falls at 10 ns, because Icarus sees no falling edge on an input that is low from the start
* and the outputs would stay at 0 (precharge on) until the first clock edge.
vclk clk_src 0 pulse(0 {vdd} 100n {tedge} {tedge} {period/2-tedge} {period})
vrst rst_src 0 pwl(0 {vdd} 10n {vdd} {10n+tedge} 0 500n 0 {500n+tedge} {vdd})
vmode1 mode1_src 0 0
vmode0 mode0_src 0 pwl(0 0 {tentry} 0 {tentry+tedge} {vdd})
vcol0 col0_src 0 pulse(0 {vdd} 8890.06n {tedge} {tedge} {4*period-tedge} {8*period})
vcol1 col1_src 0 pulse(0 {vdd} 10452.56n {tedge} {tedge} {8*period-tedge} {16*period})
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rmode1 mode1_src mode1 1k
rmode0 mode0_src mode0 1k
rcol0 col0_src a_col0 1k
rcol1 col1_src a_col1 1k
rcol2 0 a_col2 1k
rcol3 0 a_col3 1k

* SEQUENCER
xseq vbuf 0 clk rst_n mode1 mode0 a_col3 a_col2 a_col1 a_col0 pre_n readsyn rwl_en col3 col2 col1 col0 ready sequencer_cosim

* macro pin and wire estimate
cpre pre_n 0 20f
csyn readsyn 0 20f
crwl rwl_en 0 20f
ccol3 col3 0 20f
ccol2 col2 0 20f
ccol1 col1 0 20f
ccol0 col0 0 20f
crdy ready 0 20f

.tran 10n 20u

.control
set num_threads=1
save v(vbuf) v(mode0) v(readsyn) v(rwl_en) v(pre_n) v(ready) v(col3) v(col2) v(col1) v(col0)
run
let vdd_run = v(vbuf)[0]
let half = vdd_run / 2
let low = 0.1 * vdd_run
let high = 0.9 * vdd_run

* reset before the first clock edge
meas tran pre_n_in_reset find v(pre_n) at=50n

* read entry and the first frame
meas tran entry when v(mode0)=$&half rise=1
meas tran syn_rise when v(readsyn)=$&half rise=1
meas tran syn_fall when v(readsyn)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran pre_fall when v(pre_n)=$&half fall=1
meas tran pre_rise when v(pre_n)=$&half rise=1 td=$&pre_fall
meas tran rwl_rise when v(rwl_en)=$&half rise=1
meas tran edge_start when v(readsyn)=$&low rise=1
meas tran edge_end when v(readsyn)=$&high rise=1

let first_readsyn_us = (syn_rise - entry) * 1e6
let readsyn_width_ns = (syn_fall - syn_rise) * 1e9
let ready_after_readsyn_ns = (ready_rise - syn_fall) * 1e9
let precharge_width_ns = (pre_rise - pre_fall) * 1e9
let rwl_skew_ns = (rwl_rise - syn_rise) * 1e9
let readsyn_rise_ns = (edge_end - edge_start) * 1e9
print first_readsyn_us readsyn_width_ns ready_after_readsyn_ns precharge_width_ns rwl_skew_ns readsyn_rise_ns

* pulse count, one pass over the samples
let above = v(readsyn) gt half
let samples = length(above)
let readsyn_pulses = 0
let index = 1
while index < samples
  if above[index] > above[index - 1]
    let readsyn_pulses = readsyn_pulses + 1
  end
  let index = index + 1
end
print readsyn_pulses

* column code in the middle of ReadSyn of bits 0 to 3
let code = 8 * (v(col3) gt half) + 4 * (v(col2) gt half) + 2 * (v(col1) gt half) + (v(col0) gt half)
let probe0 = syn_rise + 195e-9
let probe1 = probe0 + 1562.5e-9
let probe2 = probe1 + 1562.5e-9
let probe3 = probe2 + 1562.5e-9
meas tran col_bit0 find code at=$&probe0
meas tran col_bit1 find code at=$&probe1
meas tran col_bit2 find code at=$&probe2
meas tran col_bit3 find code at=$&probe3
.endc

.end
