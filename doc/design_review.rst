Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through the requirements by hand.
No simulation was run for the review itself. The table keeps each fault that was shown, what we changed and which
bench or test now covers it. A second reading of the plan added the cases S1 to S5.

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
     - Partly fixed. Each sense_margin run holds three independent instances of the cell and of the reference and takes
       minimum Ion over maximum Iref across them. The figure pooled over all 50 samples is not formed yet, because one
       run cannot see the others, and it stays on the pending list.
     - sense_ratio row (per run), pending list
