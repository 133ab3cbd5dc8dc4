Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through the requirements by hand.
No simulation was run for the review itself. The table keeps each fault that was shown, what we changed and which
bench or test now covers it. A second reading of the plan added the cases S1 to S5, the work on the read margin, the
read bench and the drawn core added R1 to R14, the macro model R15 to R18, and a review of the landed macro R19 to
R24.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Cc is a MOS capacitor that is depleted in program, so the program coupling falls well below 0.82. A linear coupling
       ratio overstates the window, and a bare Mr diode for VRD puts a programmed bit above threshold.
     - fatal
     - Window, centre and pulse lengths are taken from a one-cell bench with the kit's C-V at VPP 4.75, 5.0 and 5.25 V.
       The bench gave t_E = t_P = 50 ms and a window of 1.10 V centred 0.44 V above neutral at tt, so CG stays at VSS in
       read and no VRD is made (see the cell window note).
     - cell_window bench, write_read_tt
   * - 2
     - DOUT latched one clock after ReadSyn can never meet 300 ns.
     - fatal
     - The DOUT latch is transparent while ReadSyn is high and holds when it falls.
     - read_access row in macro_rw
   * - 3
     - A fixed NAND4-to-CG mapping either erases the whole array or programs 15 wrong rows.
     - fatal
     - An XOR with ERASE per row ahead of the level shifter. The bench reads back an untouched row.
     - macro_rw reads row 9 after writing row 3
   * - 4
     - VPP before VDD leaves cross-coupled level shifters in a random state and programs stored bits.
     - fatal
     - A VPP-domain hold keeps every level shifter reset and CG, TG at 0 until VDD is good. Benches start from standby
       with the supplies settled and print FG.
     - power_up bench and row
   * - 5
     - fs is the slow-nMOS, fast-pMOS corner, so Iref is largest where Ion is smallest.
     - serious
     - The reference string is sized at fs, 1.95 V, 70 C.
     - sense_ratio row
   * - 6
     - The read bias at ss needs hundreds of microseconds to bring 2.6 pF of CG to VRD.
     - serious
     - CG stays at VSS in read, so there is no CG swing on read entry. The sequencer still holds READY low for a counted
       settle.
     - macro_rw starts reading when the settle ends
   * - 7
     - Program inhibit at VDD stresses erased, inhibited bits by 3.6 to 3.9 V.
     - serious
     - Inhibit at VINH, about VPP/2, from a thick-oxide diode stack.
     - cell_window prints the inhibit disturb, macro_rw prints the inhibited FG
   * - 8
     - Toggling the long reference gates every bit costs more than the read-current limit.
     - serious
     - The long gates sit at VSS and a small series switch turns the branch on and off.
     - read_current row
   * - 9
     - FG set by .ic while the read bias runs pins FG and hides the corner shift.
     - serious
     - .ic only in standby with CG and TG at 0. sense_margin applies the write pulses in the deck.
     - sense_margin, read_word
   * - 10
     - Default chgtol and abstol barely see a few fC of stored charge.
     - minor
     - Tight chgtol and abstol and a step cap in the write benches.
     - known-answer test of the tunnelling model against a direct integration
   * - 11
     - d_cosim bridges give ideal 1 ns edges between logic and macro.
     - minor
     - The sequencer outputs reach the macro through kit sky130_fd_sc_hd buffers simulated as transistors.
     - macro_rw and read_current decks
   * - 12
     - Repeated erases let the erased level creep, which puts Mr's gate above 5.5 V on erase-inhibited rows.
     - minor
     - Erase-inhibited rows have CG one thick-oxide diode drop below VPP, and every Mr source is lifted to VDD in writes.
     - cell_window prints the creep and the inhibited FG, fg_gate_max row in macro_rw
   * - S1
     - With VPP off in read, CG and TG are undriven and the stored window is no longer on the threshold.
     - serious
     - CG and TG have VDD-domain pull-downs that hold them at VSS outside the write modes, so a read needs no VPP.
     - macro_rw reads the untouched row with VPP at 0 V
   * - S2
     - A write that needs clocks to end keeps erasing when the host stops the clock and changes A_ROW.
     - serious
     - Erase and program are decoded combinationally from the MODE pins, so leaving a write mode ends the pulse at once.
     - macro_rw ends the program pulse with the clock stopped and A_ROW changed, and prints the next row's FG
   * - S3
     - A power-up bench with a short VPP-alone interval cannot see a failed hold.
     - serious
     - VPP stands alone, and VDD dips, for 50 ms, the longer of t_E and t_P. The bench also reports how long any tunnel
       oxide sees more than 3 V.
     - power_up bench, power_up_oxide row
   * - S4
     - Erase-inhibited rows put more than 5.5 V on the readout gate after repeated erases.
     - serious
     - As finding 12.
     - fg_gate_max row in macro_rw
   * - S5
     - A sense ratio taken per mismatch sample passes when the specified ratio, minimum Ion over maximum Iref across the
       samples, is below 3.
     - serious
     - Each sense_margin run now holds 64 written cells of each state and 50 reference branches and forms the pooled
       ratios (R5).
     - sense_ratio row
   * - R1
     - Written with SL lifted in erase, as the macro wrote them, erased bits ended 50 mV lower and the sense ratio at
       fs, 1.95 V, 0 C was 1.73 over 20 mismatch draws. The bench had written its cells with SL at VSS.
     - serious
     - SL is lifted in program only, Mr is 0.84 um wide, and sense_margin writes its cells as the macro does (SL, the
       inhibit level, the previous state) with 64 cells of each state and 50 reference branches in every run.
     - sense_ratio row, pooled in each run (CI sign-off run)
   * - R2
     - At fs a '1' read after a run of '0' reads slowed frame by frame and missed ReadSyn's fall under Gear
       integration. The reference pumped SBL towards VDD during '0' reads, so later reads started from a higher SBL.
     - serious
     - The reference branch feeds clamp_top, so SBL never rises above the clamp level.
     - macro_rw reads a '1' after four '0' reads at bits 10 to 14 of row 3; read_word reads one at bit 6
   * - R3
     - Bits were read in the wrong frame (ss at VPP 5.25 V, 4 errors under trapezoidal integration) or flipped at the
       latch (fs, another word, 1 error), with about 88 co-simulation warnings in every run. After a stop and resume,
       ngspice spaced breakpoints 5 ns apart, so d_cosim placed outputs at the end of a step, and the 10 ns RTL unit
       delayed edges by up to a tick.
     - serious
     - minbreak of 1 ps, a 1 ps RTL unit, input bridges with 30 % hysteresis, Gear integration throughout and no
       device bypass in the read. The DOUT latch was not at fault in sense_latch at any corner with mismatch.
     - cosim_clean and readsyn_skew rows (macro_rw), latch_reads and latch_glitches rows (sense_latch), the ss case
       at VPP 5.25 V among the crossings
   * - R4
     - Mr's gate reached 5.68 V at the end of the program pulse at ss, VPP 5.25 V, because SL returned to VSS while CG
       was still high. A bench of the crept level then found 5.52 V at the start of the pulse, where CG rose ahead of SL.
     - serious
     - SL is held up until every CG and TG is back below about 1 V (busy_n), program reaches the drivers only once SL
       is up, and the erase-inhibit rail sits two diodes below VPP.
     - gate_stress row at VPP 5.25 V with every bit at 1.5 V
   * - R5
     - The sense ratio was formed per run instead of over the pooled mismatch samples.
     - serious
     - Each run holds 64 written cells of each state and 50 reference branches as separate instances and forms the
       ratios over them; the lock runs four such pools at each of the eight conditions.
     - sense_ratio row, samples = 4
   * - R6
     - ref_static quit at fs, because its averaging window ran past ReadSyn's fall once access passed about 190 ns.
     - minor
     - The window runs from 50 ns after DOUT rises to 20 ns before ReadSyn falls and must be at least 50 ns long.
     - ref_static at every corner of the crossing runs
   * - R7
     - row4_drift_mv and read_current's count of ones gated nothing.
     - minor
     - row4_drift has a row of 10 mV, and read_current quits unless it read the alternating word with its eight ones.
     - row4_drift row, read_current row
   * - R8
     - The datasheet gave t_REC as 8 cycles, while the sequencer starts the first frame 9 cycles after the first
       clock edge in read.
     - minor
     - The datasheet states the settle as the sequencer counts it.
     - datasheet, read sequencer testbench
   * - R9
     - CI used 148 of its 150 core-minutes before any extraction.
     - serious
     - The sense ratio bench keeps its 50 reference branches out of the 100 ms of write pulses (a second run of the
       same netlist finds Iref at its operating point), and macro_rw restores the usual truncation tolerance in its
       writes.
     - CPU time printed by the CI sign-off run
   * - R10
     - The first drawn column lowered the written erased level from 0.993 V to 0.939 V and raised the programmed level
       from -0.08 V to +0.40 V at fs, halving Ion. Its floating gates saw 1.1 fF to other nets, 0.15 fF of it to TG.
     - serious
     - Short floating gates shielded by CG poly and local interconnect, 0.24 fF to other nets.
     - sense_ratio row on the extracted column
   * - R11
     - An erased bit crept over ten rewrites sat at 5.43 to 5.45 V on Mr's gate on the erase-inhibited rows at VPP
       5.25 V, with the inhibit CG one diode below VPP and SL at VSS in erase.
     - serious
     - Two diodes below VPP.
     - gate_stress row, cell_window
   * - R12
     - Under trapezoidal integration every column data latch flipped as program rose at sf in macro_rw, and at ff,
       1.4 V, 0 C in the column driver bench, so the word was programmed as all zeros. One long step crossed an edge
       that no breakpoint marked.
     - serious
     - Gear integration throughout the macro and driver benches. Under Gear the latch holds, and so it does under the
       trapezoidal rule with a short step.
     - write_read row at sf, column driver crossing runs
   * - R13
     - The power hold's VDD-good trip compares a pMOS string with an nMOS pull-down. At fs, 1.4 V, 70 C it draws
       7.42 uA from VPP and releases hold with 120 mV of margin, and at sf, 1.95 V, 0 C it sets hold only at 0.63 V.
     - serious
     - Mended later, see R22.
     - power hold crossing runs
   * - R14
     - The kit's sign-off rules cannot check the 2.0 um spacing between high-voltage wells here, because the CG and TG
       wells hold thin-oxide devices, which may not carry the high-voltage marking.
     - minor
     - The column script checks every well spacing itself and writes no layout if one is short.
     - layout/column.tcl
   * - R15
     - The macro model read a '1' at fs, 1.95 V, 0 C in 145 ns against 92 ns on the transistors, with Ion taken from
       a DC sweep of a driven floating gate. In a read the floating gate rises by 12 to 26 mV, coupled from the word
       line and the bitline, and Ion rises by about 45 % at fs with it.
     - serious
     - The blocks bench measures the rise on a floating cell and the model's threshold is referred to the stored
       level.
     - model_access row
   * - R16
     - With ideal current sinks as the '1' reads that set the model's charge and decision delay, the model was 14.4 %
       fast at ff and the charge came out negative at sf. A cell's current falls below the trip, and the decision
       inverter drives its output only once SBL is well below its static trip.
     - serious
     - The bench reads the cell itself with its gate driven at four levels and fits the charge and the delay to all
       four. The worst error is now 10.4 % at sf.
     - model_access row
   * - R17
     - With direct tunnelling added to the tunnelling model, the erased level leaks through the thin oxides of Cc and
       Ct in standby. The first estimate took the FG level as the oxide voltage and had the erased level fall from
       0.990 V to 0.926 V in about 15 days at 27 C. On the oxide voltage of the kit's gate charge (R24) the read at
       fs, 0 C first misses 300 ns after about six months.
     - critical
     - Not mended in the single-ended mode. The specification fixes Cc and Ct as thin-oxide pfet_01v8 devices, and the
       loss is estimated, not measured. The differential two-cell bit is the mend.
     - retention estimate (make retention), decayed_read bench (make decayed_reads), pending list
   * - R18
     - cell_window reads the programmed level 100 us after the pulse, while Mr's drain still holds the charge that SL
       left on it after CG fell. That holds FG up by 22 to 48 mV at tt, ss and fs, so the listed programmed levels
       are high by that much. The macro model, which empties the drain, gives -32.6 mV at tt against -8 mV.
     - minor
     - Kept, because the macro benches start from the higher, safer level. The datasheet says so.
     - macro model note, cell_window
   * - R19
     - Leaving read with the clock stopped kept ReadSyn, the word-line enable and READY high through the writes and
       standby that followed, so the addressed row's RWL was high in standby, and the next read entry resumed the
       stale frame with the old column and no settle. The sequencer cleared its frame only at a clock edge that saw
       MODE outside read, and its bench always gave two edges after a mode change.
     - serious
     - The MODE decode, combined with RST_N, clears the frame and its outputs asynchronously. Read entry is released
       through a two-flop synchroniser counted within the settle, so the first ReadSyn stays at the tenth edge. The
       constraints treat MODE as asynchronous.
     - sequencer_bench (exits in every cycle and in the settle with the clock stopped), sequencer_reset, the
       sequencer flow, read_exit_word_lines row (macro_rw leaves read in cycle 1 with the clock stopped)
   * - R20
     - With the datasheet's 50 ms pulses at VPP 4.75 V the erased level fell to 0.75 V (window 0.50 V at tt), and the
       whole macro at fs and at ss read every '1' of the word as '0'. The datasheet forbade writes below 5.0 V, so a
       5 V host rail with the usual 5 % tolerance could not be used.
     - serious
     - A pulse table by VPP: t_E = t_P = 400 ms anywhere from 4.75 to 5.25 V, 50 ms where VPP is 5.0 V or above. Every
       level after ten writes of every history lies inside the levels that the read benches start from, and the
       crept level stays under the 1.55 V that gate_stress starts from.
     - cell_window rows at 4.75, 5.0 and 5.25 V at every corner, gate_stress row, `make macro_rw_vpp_low` (fs and ss,
       corner crossings note)
   * - R21
     - At ss, 1.95 V, 70 C the data latches of every '1' column flipped during the program pulse, so a written word
       came back with every '1' programmed. The node between the keeper's pMOS pair floated at a subthreshold level
       and a long write step solved it at VDD. With that mended, a run with the previous power hold still flipped.
       Step limits moved the failure but did not remove it.
     - serious
     - The keeper's program-gated devices sit at the rails, so in hold every internal node is tied to a rail, and the
       power hold's sense nodes carry MIM capacitors (R22).
     - write_latches row (macro_rw at every corner), `make heldout_write` (row 11 with 0x6C39 at ss, 1.95 V, 70 C),
       `make macro_rw_vpp_low`
   * - R22
     - The power hold's VDD-good trip compared a pMOS string with an nMOS pull-down, so sf and fs moved it in opposite
       directions. At fs, 1.4 V, 70 C it drew 7.42 uA from VPP and released hold with 120 mV of margin, at sf,
       1.95 V, 0 C it set hold only at 0.63 V, and over the sign-off corners the release reached 1.336 V (fs) and
       the dip trip fell to 0.709 V (sf).
     - serious
     - The trip is set by a ladder of matched thick nMOS on VPP and an nMOS twin of one ladder element with its source
       at VDD. Over the corners, the crossings and VPP 4.75 to 5.25 V hold releases at 1.03 to 1.23 V and sets at
       0.92 to 1.16 V, above the 0.91 V where the drivers lose VINH, and the block draws at most 4.3 nA from VPP.
     - power hold rows at every corner (power_hold_tb), crossing runs at three VPP, power_up
   * - R23
     - model_access compared the model with read_word, not with the macro. Both used an estimated 60 fF on SBL and
       ideal PWL edges through 1 kohm, so the model was 15.8 to 20.0 % off macro_rw at tt, ss, ff and fs while the
       row passed. read_word also reused its access measure between frames, and its bit errors gated nothing.
     - moderate
     - Both decks read through the macro's read path: the extracted unselected columns checked by model_match, the
       SBL and SL wires, kit buf_2 and nor2_1 cells with the sequencer's edges, and DOUT's load, under Gear at trtol 3.
       read_word clears each frame's measure and fails on a frame without a crossing.
     - model_access and model_transistor_read rows, tests of the measure
   * - R24
     - The retention estimate took the FG level as the oxide voltage of Cc and Ct. The kit's gate charge puts 0.64 V
       across Cc's channel oxide at an erased level of 0.99 V (tt, 27 C) and almost none across Ct's, so the estimate
       leaked nine times too fast and left 0.589 V after a year instead of 0.859 V.
     - moderate
     - Each oxide's voltage is the kit's gate charge over it divided by its oxide capacitance, with the channel,
       overlap and fringe charge of Cc and Ct taken apart, at every corner and 0, 27 and 70 C. Reads at decayed
       levels run on the whole macro.
     - make retention and its tests, decayed_read bench (make decayed_reads), pending list

