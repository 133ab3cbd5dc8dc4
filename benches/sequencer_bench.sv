// Self-checking testbench of the read sequencer inside the macro model: written words read back, frame timing.
`timescale 1ns/1ps

module sequencer_bench;

    localparam int SETTLE = 8;  // edges counted before the first frame

    logic       rst_n = 1'b1;
    logic [3:0] a_row = 4'd0;

`include "model_harness.svh"

    // FAILURES
    int failures = 0;
    int checks = 0;
    int bits_checked = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL t=%0.3f ns %s", $realtime, message);
    endtask

    // REFERENCE FRAME
    // The datasheet's frame, edge by edge: eight settle edges after read entry, then precharge, ReadSyn with the
    // word line, and READY from ReadSyn's fall through cycle 3. A_COL is sampled at cycle 0.
    int         read_edges = 0;       // rising edges in read since entry or reset
    int         phase = -1;           // cycle within the frame, -1 outside frames
    logic       expect_pre_n = 1'b1;
    logic       expect_readsyn = 1'b0;
    logic       expect_rwl_en = 1'b0;
    logic       expect_ready = 1'b0;
    logic [3:0] expect_col = 4'd0;
    bit         reset_done = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_done = 1'b1;
            read_edges = 0;
            phase = -1;
            expect_col = 4'd0;
        end else begin
            read_edges = mode == READ ? read_edges + 1 : 0;
            phase = read_edges > SETTLE ? (read_edges - SETTLE - 1) % 4 : -1;
            if (phase == 0)
                expect_col = a_col;
        end
        expect_pre_n = phase != 0;
        expect_readsyn = phase == 1;
        expect_rwl_en = phase == 1;
        expect_ready = phase >= 2;
    end

    // Leaving read ends the frame at once, with or without the clock, and the column is kept
    logic [1:0] previous_mode = STANDBY;
    realtime    last_exit = -1.0;

    always @(mode) begin
        if (previous_mode == READ && mode != READ) begin
            last_exit = $realtime;
            read_edges = 0;
            phase = -1;
            expect_pre_n = 1'b1;
            expect_readsyn = 1'b0;
            expect_rwl_en = 1'b0;
            expect_ready = 1'b0;
            previous_mode = mode;
            #0.001;
            compare("after read exit");
        end
        previous_mode = mode;
    end

    task automatic compare(input string when);
        if (!reset_done)
            return;
        checks++;
        if (dut.pre_n !== expect_pre_n)
            fail($sformatf("%s: precharge (pre_n) %b, expected %b, read edge %0d", when, dut.pre_n, expect_pre_n, read_edges));
        if (dut.readsyn !== expect_readsyn)
            fail($sformatf("%s: ReadSyn %b, expected %b, read edge %0d", when, dut.readsyn, expect_readsyn, read_edges));
        if (dut.rwl_en !== expect_rwl_en)
            fail($sformatf("%s: rwl_en %b, expected %b, read edge %0d", when, dut.rwl_en, expect_rwl_en, read_edges));
        if (ready !== expect_ready)
            fail($sformatf("%s: READY %b, expected %b, read edge %0d", when, ready, expect_ready, read_edges));
        if (dut.col !== expect_col)
            fail($sformatf("%s: column %0d, expected %0d, read edge %0d", when, dut.col, expect_col, read_edges));
    endtask

    always @(posedge clk) begin
        #1;
        compare("after a rising edge");
    end

    always @(negedge clk)
        compare("at a falling edge");

    always @(rst_n) begin
        #0.001;
        compare(rst_n ? "after reset release" : "in reset");
    end

    // Outputs move only at a rising edge or when reset is asserted. Leaving read may also clear them, and nothing else.
    realtime last_edge = -1.0;
    realtime last_reset = -1.0;

    always @(posedge clk) last_edge = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(negedge dut.pre_n or posedge dut.readsyn or posedge dut.rwl_en or posedge ready or dut.col)
        if (reset_done && $realtime != last_edge && $realtime != last_reset)
            fail("a sequencer output moved away from a rising clock edge");

    always @(posedge dut.pre_n or negedge dut.readsyn or negedge dut.rwl_en or negedge ready)
        if (reset_done && $realtime != last_edge && $realtime != last_reset && $realtime != last_exit)
            fail("a sequencer output cleared away from a rising clock edge, reset or read exit");

    // OUTSIDE READ
    // RWL of the addressed row is rwl_en decoded with A_ROW, so rwl_en must stay low in every other mode, and so
    // must ReadSyn and READY, with precharge off.
    int outside_checks = 0;

    always @(mode or dut.pre_n or dut.readsyn or dut.rwl_en or ready) begin
        #0.001;
        if (reset_done && mode !== READ) begin
            outside_checks++;
            if (dut.rwl_en !== 1'b0)
                fail($sformatf("RWL of row %0d enabled (rwl_en %b) in MODE %b", a_row, dut.rwl_en, mode));
            if (dut.readsyn !== 1'b0 || ready !== 1'b0 || dut.pre_n !== 1'b1)
                fail($sformatf("ReadSyn %b, READY %b, pre_n %b in MODE %b", dut.readsyn, ready, dut.pre_n, mode));
        end
    end

    // STORED WORDS
    logic [15:0] stored [0:15];
    bit          written [0:15];

    initial
        for (int row = 0; row < 16; row++)
            written[row] = 1'b0;

    // DOUT holds the bit of the sampled address from READY's rise until READY falls
    always @(posedge ready) begin
        #0.1;
        if (!written[a_row]) begin
            fail($sformatf("READY in a read of row %0d, which the bench never wrote", a_row));
        end else begin
            bits_checked++;
            if (dout !== stored[a_row][expect_col])
                fail($sformatf("DOUT %b at READY, row %0d column %0d holds %b", dout, a_row, expect_col,
                               stored[a_row][expect_col]));
        end
    end

    always @(dout)
        if (reset_done && ready === 1'b1)
            fail("DOUT moved while READY was high");

    // FRAME TIMING FIGURES
    realtime entry_time = -1.0;
    realtime first_readsyn = -1.0;
    realtime readsyn_rises [$];
    bit      timing_window = 1'b0;

    always @(posedge dut.readsyn)
        if (timing_window) begin
            if (first_readsyn < 0.0)
                first_readsyn = $realtime;
            readsyn_rises.push_back($realtime);
        end

    // FIRST FRAME AFTER A READ ENTRY
    bit         entry_watch = 1'b0;
    int         entries_checked = 0;
    int         entry_precharge_edge = -1;  // read edge of the first precharge after the entry
    int         entry_readsyn_edge = -1;
    int         entry_ready_edge = -1;
    logic [3:0] entry_ready_column = 4'd0;

    always @(negedge dut.pre_n)
        if (entry_watch && entry_precharge_edge < 0)
            entry_precharge_edge = read_edges;

    always @(posedge dut.readsyn)
        if (entry_watch && entry_readsyn_edge < 0)
            entry_readsyn_edge = read_edges;

    always @(posedge ready)
        if (entry_watch && entry_ready_edge < 0) begin
            entry_ready_edge = read_edges;
            entry_ready_column = dut.col;
        end

    task automatic watch_entry();
        entry_watch = 1'b1;
        entry_precharge_edge = -1;
        entry_readsyn_edge = -1;
        entry_ready_edge = -1;
    endtask

    task automatic check_entry(input logic [3:0] column);
        entry_watch = 1'b0;
        entries_checked++;
        if (entry_precharge_edge != frame_edge(0, 0) || entry_readsyn_edge != frame_edge(0, 1)
            || entry_ready_edge != frame_edge(0, 2))
            fail($sformatf("first frame after read entry: precharge, ReadSyn and READY at read edges %0d, %0d, %0d, expected %0d, %0d, %0d",
                           entry_precharge_edge, entry_readsyn_edge, entry_ready_edge, frame_edge(0, 0),
                           frame_edge(0, 1), frame_edge(0, 2)));
        if (entry_ready_column !== column)
            fail($sformatf("first READY after read entry on column %0d, A_COL was %0d", entry_ready_column, column));
    endtask

    // HOST
    task automatic at_read_edge(input int edge_number);
        if (read_edges >= edge_number)
            fail($sformatf("bench sequence error: read edge %0d is already past at %0d", edge_number, read_edges));
        else
            wait (read_edges == edge_number);
        #(PERIOD / 4);
    endtask

    function automatic int frame_edge(input int frame, input int cycle);
        return SETTLE + 1 + 4 * frame + cycle;
    endfunction

    task automatic pause_clock(input real length);
        clock_running = 1'b0;
        wait (!clk);
        #(length);
        clock_running = 1'b1;
        #(PERIOD / 4);
    endtask

    // Erase, then program, as the datasheet orders them. The erase runs two clock cycles before the clock stops,
    // and erase_program then holds it for T_ERASE more, since MODE and A_ROW do not change.
    task automatic write_word(input logic [3:0] row, input logic [15:0] word);
        a_row = row;
        mode = ERASE;
        after_edges(2);
        clock_running = 1'b0;
        erase_program(row, word, 10e3);
        stored[row] = word;
        written[row] = 1'b1;
        clock_running = 1'b1;
        after_edges(2);
    endtask

    function automatic logic [3:0] column_of(input int bit_index, input bit descending);
        return descending ? 4'(15 - bit_index) : 4'(bit_index);
    endfunction

    // Reads bits of a row from read entry; the next column is set in cycle 2 of even bits and cycle 3 of odd ones
    task automatic read_row(input logic [3:0] row, input bit descending, input int bits);
        a_row = row;
        a_col = column_of(0, descending);
        mode = READ;
        for (int bit_index = 0; bit_index < bits; bit_index++) begin
            at_read_edge(frame_edge(bit_index, bit_index % 2 == 0 ? 2 : 3));
            if (bit_index + 1 < bits)
                a_col = column_of(bit_index + 1, descending);
        end
        if ((bits - 1) % 2 == 0)
            at_read_edge(frame_edge(bits - 1, 3));
        mode = STANDBY;
        after_edges(2);
    endtask

    // Enters read and waits for one cycle of a frame, or for the middle of the settle count when the cycle is -1
    task automatic enter_read(input logic [3:0] row, input logic [3:0] column, input int frame, input int cycle);
        a_row = row;
        a_col = column;
        mode = READ;
        if (cycle < 0)
            at_read_edge(SETTLE / 2);
        else
            at_read_edge(frame_edge(frame, cycle));
    endtask

    // Leaves read in one cycle of a frame, or in the settle count, for another mode, then reads again
    task automatic break_read(input logic [3:0] row, input int cycle, input logic [1:0] other_mode);
        din = stored[row];
        enter_read(row, 4'd5, 1, cycle);
        mode = other_mode;
        after_edges(2);
        mode = STANDBY;
        after_edges(1);
        read_row(row, cycle % 2 == 0, 4);
    endtask

    // Stops the clock in one cycle of a frame, or in the settle count, and reads on after it restarts
    task automatic pause_in_read(input logic [3:0] row, input int cycle);
        enter_read(row, 4'd0, 0, cycle);
        pause_clock(5e3);
        for (int bit_index = 1; bit_index < 3; bit_index++) begin
            at_read_edge(frame_edge(bit_index, 2));
            a_col = 4'(3 * bit_index + 7);
        end
        at_read_edge(frame_edge(3, 3));
        mode = STANDBY;
        after_edges(2);
    endtask

    // Asserts reset in one cycle of a frame, or in the settle count, with MODE left in read
    task automatic reset_in_read(input logic [3:0] row, input int cycle);
        enter_read(row, 4'd12, 2, cycle);
        rst_n = 1'b0;
        #(100);
        rst_n = 1'b1;
        after_edges(1);
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            at_read_edge(frame_edge(bit_index, 3));
            a_col = 4'(11 - 2 * bit_index);
        end
        at_read_edge(frame_edge(3, 3));
        mode = STANDBY;
        after_edges(2);
    endtask

    // Reads three bits from column 0 after a read entry, and checks the entry's first frame
    task automatic read_after_entry();
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            at_read_edge(frame_edge(bit_index, 2));
            a_col = 4'(5 * (bit_index + 1));
        end
        at_read_edge(frame_edge(2, 3));
        check_entry(4'd0);
        mode = STANDBY;
        after_edges(2);
    endtask

    // Leaves read in one cycle of a frame, or in the settle count, with no rising edge after the MODE change. An
    // exit to erase writes the row again with the clock stopped, and an exit to standby only waits. Column 5 is the
    // one sampled before the exit, and the entry after it asks for column 0.
    task automatic exit_clock_stopped(input logic [3:0] row, input int cycle, input logic [1:0] other_mode,
                                      input logic [15:0] word);
        enter_read(row, 4'd5, 1, cycle);
        mode = other_mode;
        clock_running = 1'b0;
        if (other_mode == ERASE) begin
            if (word[0] == word[5])
                fail("bench sequence error: the new word does not tell column 0 from column 5");
            erase_program(row, word, 10e3);
            stored[row] = word;
        end else begin
            #(20e3);
        end

        // Back to read with the clock still stopped after standby, and in a running clock after a write
        a_col = 4'd0;
        watch_entry();
        if (other_mode == STANDBY) begin
            mode = READ;
            #(1e3);
            clock_running = 1'b1;
        end else begin
            clock_running = 1'b1;
            after_edges(2);
            mode = READ;
        end
        read_after_entry();
    endtask

    // Leaves read for a few ns in one cycle of a frame, or in the settle count, with the clock running
    task automatic brief_exit(input logic [3:0] row, input int cycle, input logic [1:0] other_mode);
        din = stored[row];
        enter_read(row, 4'd5, 0, cycle);
        mode = other_mode;
        #(5);
        a_col = 4'd0;
        watch_entry();
        mode = READ;
        read_after_entry();
    endtask

    // Leaves read in the same time step as the rising edge that would open the given cycle of frame 1
    task automatic exit_at_edge(input logic [3:0] row, input int cycle);
        enter_read(row, 4'd5, 0, 3);
        wait (read_edges == frame_edge(1, cycle) - 1);
        @(posedge clk);
        mode = STANDBY;
        after_edges(2);
        a_col = 4'd0;
        watch_entry();
        mode = READ;
        read_after_entry();
    endtask

    // MODE in read for a few ns in standby, between two edges and then across one
    task automatic glitch_into_read();
        mode = READ;
        #(5);
        mode = STANDBY;
        after_edges(1);
        #(PERIOD / 2);
        mode = READ;
        #(PERIOD / 2);
        mode = STANDBY;
        after_edges(2 * SETTLE);
    endtask

    initial begin
        // power-up reset with the clock stopped
        #(100);
        rst_n = 1'b0;
        #(200);
        rst_n = 1'b1;
        #(200);
        clock_running = 1'b1;
        after_edges(3);

        // WRITES
        // Row 3 is written twice, so its second erase starts from programmed bits.
        write_word(4'd3, 16'h0F0F);
        write_word(4'd3, 16'hA5C3);
        write_word(4'd9, 16'h5A3C);
        write_word(4'd14, 16'hFFFF);
        write_word(4'd0, 16'h0000);

        // READS IN BOTH BIT ORDERS
        // The first entry is timed against t_REC and the bit period.
        timing_window = 1'b1;
        entry_time = $realtime;
        read_row(4'd3, 1'b0, 16);
        timing_window = 1'b0;
        read_row(4'd3, 1'b1, 16);
        read_row(4'd9, 1'b0, 16);
        read_row(4'd9, 1'b1, 16);
        read_row(4'd14, 1'b0, 16);
        read_row(4'd0, 1'b1, 16);

        // MODE CHANGES IN EVERY CYCLE OF THE FRAME AND IN THE SETTLE COUNT
        break_read(4'd9, -1, STANDBY);
        break_read(4'd9, 0, STANDBY);
        break_read(4'd3, 1, ERASE);
        break_read(4'd3, 2, PROGRAM);
        break_read(4'd9, 3, STANDBY);
        break_read(4'd9, 1, STANDBY);
        break_read(4'd3, 3, ERASE);

        // CLOCK STOPPED AND RESTARTED
        pause_in_read(4'd9, -1);
        for (int cycle = 0; cycle < 4; cycle++)
            pause_in_read(4'd3, cycle);

        // RESET IN MID-FRAME
        reset_in_read(4'd9, -1);
        for (int cycle = 0; cycle < 4; cycle++)
            reset_in_read(4'd3, cycle);

        // READ EXIT WITH THE CLOCK STOPPED
        // Every new word differs between columns 0 and 5, so a stale column at the first READY reads a wrong bit.
        exit_clock_stopped(4'd9, -1, ERASE, 16'h5A3C);
        exit_clock_stopped(4'd9, 0, ERASE, 16'hA5C3);
        exit_clock_stopped(4'd3, 1, ERASE, 16'h1E01);
        exit_clock_stopped(4'd3, 2, ERASE, 16'hE1FE);
        exit_clock_stopped(4'd9, 3, ERASE, 16'h7720);
        for (int cycle = -1; cycle < 4; cycle++)
            exit_clock_stopped(4'd3, cycle, STANDBY, 16'h0000);

        // SHORT EXITS, EXITS AT AN EDGE AND MODE GLITCHES
        brief_exit(4'd9, -1, ERASE);
        brief_exit(4'd9, 1, STANDBY);
        brief_exit(4'd3, 2, PROGRAM);
        exit_at_edge(4'd9, 0);
        exit_at_edge(4'd9, 1);
        exit_at_edge(4'd3, 2);
        glitch_into_read();

        // a last full word after all of it
        read_row(4'd9, 1'b0, 16);

        report();
        $finish;
    end

    task automatic report();
        real t_rec;
        real period_max;
        real period_min;
        t_rec = first_readsyn - entry_time;
        if (first_readsyn < 0.0) begin
            fail("no ReadSyn in the timed read entry");
        end else if (t_rec < 9 * PERIOD || t_rec > 10 * PERIOD) begin
            fail($sformatf("t_REC %0.1f ns, the datasheet gives 9 to 10 clock periods", t_rec));
        end
        period_max = 0.0;
        period_min = 1e30;
        for (int k = 1; k < readsyn_rises.size(); k++) begin
            if (readsyn_rises[k] - readsyn_rises[k-1] > period_max) period_max = readsyn_rises[k] - readsyn_rises[k-1];
            if (readsyn_rises[k] - readsyn_rises[k-1] < period_min) period_min = readsyn_rises[k] - readsyn_rises[k-1];
        end
        if (readsyn_rises.size() != 16)
            fail($sformatf("%0d ReadSyn pulses in the timed 16-bit read", readsyn_rises.size()));
        else if (period_max - 4 * PERIOD > 0.01 || 4 * PERIOD - period_min > 0.01)
            fail($sformatf("bit period %0.3f to %0.3f ns, expected four clock periods", period_min, period_max));
        if (bits_checked < 150)
            fail($sformatf("only %0d bits were checked at READY", bits_checked));
        if (entries_checked != 16)
            fail($sformatf("%0d read entries were checked after an exit, the sequence has 16", entries_checked));
        $display("t_rec_ns = %0.3f", t_rec);
        $display("bit_period_ns = %0.3f", period_max);
        $display("bits_checked = %0d", bits_checked);
        $display("output_checks = %0d", checks);
        $display("outside_read_checks = %0d", outside_checks);
        $display("entries_checked = %0d", entries_checked);
        $display("failures = %0d", failures);
    endtask

    // A bench that hangs is a failure, so the run ends at a fixed simulated time
    initial begin
        #(2e9);
        fail("the bench did not finish within 2 s of simulated time");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
