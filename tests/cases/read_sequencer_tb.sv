// Self-checking testbench of the read sequencer against a cycle model of the read frame.
`timescale 1ns/100fs

module read_sequencer_tb;

    localparam real PERIOD = 390.625;  // 2.56 MHz
    localparam int  SHORT_SETTLE = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'b00;
    logic [3:0] a_col = 4'd0;

    // DUTS
    // One instance at the default settle and one with a short settle, checked by the same model.
    logic       pre_n [2];
    logic       readsyn [2];
    logic       rwl_en [2];
    logic [3:0] col [2];
    logic       ready [2];

    read_sequencer dut_default (
        .clk, .rst_n, .mode, .a_col,
        .pre_n(pre_n[0]), .readsyn(readsyn[0]), .rwl_en(rwl_en[0]), .col(col[0]), .ready(ready[0])
    );

    read_sequencer #(.SETTLE_CYCLES(SHORT_SETTLE)) dut_short (
        .clk, .rst_n, .mode, .a_col,
        .pre_n(pre_n[1]), .readsyn(readsyn[1]), .rwl_en(rwl_en[1]), .col(col[1]), .ready(ready[1])
    );

    int settle [2] = '{8, SHORT_SETTLE};

    // The host may stop the clock, which then stays low
    bit clock_on = 1'b1;
    always #(PERIOD / 2) clk = clock_on ? ~clk : 1'b0;

    // REFERENCE MODEL
    int   errors = 0;
    int   checks = 0;
    int   edges_in_read = -1;  // index of the cycle opened by the last edge, -1 outside read
    logic [3:0] sampled [2] = '{4'd0, 4'd0};

    task automatic expect_bit(string name, int unit, logic got, logic want);
        checks++;
        if (got !== want) begin
            errors++;
            if (errors <= 20)
                $display("FAIL t=%0.3f ns %s[%0d] = %b, expected %b (cycle %0d)", $realtime, name, unit, got, want, edges_in_read);
        end
    endtask

    task automatic check_outputs();
        for (int unit = 0; unit < 2; unit++) begin
            int  offset;
            int  position;
            bit  frame;
            offset   = edges_in_read - settle[unit];
            frame    = rst_n && edges_in_read >= 0 && offset >= 0;
            position = frame ? offset % 4 : -1;
            expect_bit("pre_n", unit, pre_n[unit], !(position == 0));
            expect_bit("readsyn", unit, readsyn[unit], position == 1);
            expect_bit("rwl_en", unit, rwl_en[unit], position == 1);
            expect_bit("ready", unit, ready[unit], position >= 2);
            checks++;
            if (col[unit] !== sampled[unit]) begin
                errors++;
                if (errors <= 20)
                    $display("FAIL t=%0.3f ns col[%0d] = %b, expected %b", $realtime, unit, col[unit], sampled[unit]);
            end
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_in_read = -1;
            sampled       = '{4'd0, 4'd0};
        end else begin
            edges_in_read = (mode == 2'b01) ? edges_in_read + 1 : -1;
            for (int unit = 0; unit < 2; unit++)
                if (edges_in_read >= settle[unit] && (edges_in_read - settle[unit]) % 4 == 0)
                    sampled[unit] = a_col;
        end
    end

    // Leaving read ends the frame at once, clock or not
    always @(mode)
        if (mode != 2'b01)
            edges_in_read = -1;

    task automatic expect_idle(string when);
        for (int unit = 0; unit < 2; unit++) begin
            checks++;
            if (pre_n[unit] !== 1'b1 || readsyn[unit] !== 1'b0 || rwl_en[unit] !== 1'b0 || ready[unit] !== 1'b0) begin
                errors++;
                $display("FAIL t=%0.3f ns unit %0d not idle %s: pre_n %b readsyn %b rwl_en %b ready %b", $realtime, unit,
                         when, pre_n[unit], readsyn[unit], rwl_en[unit], ready[unit]);
            end
        end
    endtask

    // Compare a quarter period after each edge, away from both the edge and any stimulus change.
    always @(posedge clk) begin
        #(PERIOD / 4);
        check_outputs();
    end

    // NO UNKNOWN OUTPUT AFTER RESET
    logic reset_seen = 1'b0;
    always @(posedge rst_n) reset_seen = 1'b1;

    // Icarus 13 reports any concatenation of unpacked array elements as unknown, so the outputs are packed first.
    logic [15:0] all_outputs;
    assign all_outputs = {pre_n[0], readsyn[0], rwl_en[0], col[0], ready[0], pre_n[1], readsyn[1], rwl_en[1], col[1], ready[1]};

    always @(all_outputs) begin
        if (reset_seen || !rst_n) begin
            #0.001;
            if ($isunknown(all_outputs)) begin
                errors++;
                $display("FAIL t=%0.3f ns an output is x or z after reset: %b", $realtime, all_outputs);
            end
        end
    end

    // EDGE TIMING OF THE DEFAULT INSTANCE
    realtime entry_time, readsyn_rise, readsyn_fall;
    int      readsyn_pulses = 0;
    bit      first_rise_seen = 1'b0;

    always @(posedge readsyn[0]) begin
        readsyn_rise = $realtime;
        readsyn_pulses++;
        if (!first_rise_seen) begin
            first_rise_seen = 1'b1;
            // Entry lands a quarter period before an edge, so the first ReadSyn comes settle + 1 + 1/4 periods later.
            if ($realtime - entry_time < (settle[0] + 1) * PERIOD || $realtime - entry_time > (settle[0] + 2) * PERIOD) begin
                errors++;
                $display("FAIL first ReadSyn %0.3f ns after read entry", $realtime - entry_time);
            end
        end
    end

    // A read exit or a reset may cut ReadSyn short
    always @(negedge readsyn[0]) begin
        readsyn_fall = $realtime;
        if (readsyn_pulses > 0 && rst_n && mode == 2'b01
            && (readsyn_fall - readsyn_rise < PERIOD - 0.001 || readsyn_fall - readsyn_rise > PERIOD + 0.001)) begin
            errors++;
            $display("FAIL ReadSyn high for %0.3f ns", readsyn_fall - readsyn_rise);
        end
    end

    always @(posedge ready[0]) begin
        if ($realtime != readsyn_fall) begin
            errors++;
            $display("FAIL READY rose %0.3f ns after ReadSyn fell", $realtime - readsyn_fall);
        end
    end

    always @(negedge ready[0]) begin
        #0.001;
        if (rst_n && mode == 2'b01 && pre_n[0] !== 1'b0) begin
            errors++;
            $display("FAIL READY fell in read outside cycle 0");
        end
    end

    // STIMULUS
    // Host changes land a quarter period before a rising edge.
    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
        #(PERIOD * 3 / 4);
    endtask

    task automatic read_bits(int count, int first_column);
        for (int bit_index = 0; bit_index < count; bit_index++) begin
            a_col = 4'((first_column + bit_index * 5) % 16);
            wait_cycles(4);
        end
    endtask

    int pulses_before;

    initial begin
        $display("read_sequencer_tb: start");

        // reset with the clock running
        #(PERIOD * 2.3);
        rst_n = 1'b1;
        wait_cycles(3);

        // first read entry, 20 bits of stepped columns
        mode = 2'b01;
        entry_time = $realtime;
        a_col = 4'd3;
        wait_cycles(settle[0]);
        read_bits(20, 3);
        if (readsyn_pulses != 20) begin
            errors++;
            $display("FAIL %0d ReadSyn pulses in 20 bits", readsyn_pulses);
        end

        // leave read in the middle of a bit, then erase and program
        wait_cycles(1);
        mode = 2'b00;
        wait_cycles(3);
        mode = 2'b10;
        wait_cycles(6);
        mode = 2'b00;
        wait_cycles(2);
        mode = 2'b11;
        wait_cycles(6);
        mode = 2'b00;
        wait_cycles(2);

        // second entry runs the whole settle again
        pulses_before = readsyn_pulses;
        first_rise_seen = 1'b0;
        mode = 2'b01;
        entry_time = $realtime;
        wait_cycles(settle[0] - 2);
        mode = 2'b00;  // short visit, shorter than the settle
        wait_cycles(2);
        if (readsyn_pulses != pulses_before) begin
            errors++;
            $display("FAIL ReadSyn pulsed during a read visit shorter than the settle");
        end
        first_rise_seen = 1'b0;
        mode = 2'b01;
        entry_time = $realtime;
        wait_cycles(settle[0]);
        read_bits(6, 9);

        // asynchronous reset in the middle of a frame
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        for (int unit = 0; unit < 2; unit++)
            if (pre_n[unit] !== 1'b1 || readsyn[unit] !== 1'b0 || rwl_en[unit] !== 1'b0 || ready[unit] !== 1'b0 || col[unit] !== 4'd0) begin
                errors++;
                $display("FAIL outputs of unit %0d not idle during reset", unit);
            end
        #(PERIOD * 1.7);
        rst_n = 1'b1;
        first_rise_seen = 1'b0;
        entry_time = $realtime;  // mode is still read, so the settle starts from the reset release
        wait_cycles(settle[0] + 4 * 3);

        // leave read in ReadSyn's cycle with the clock stopped at once, write without the clock, and read again
        @(posedge readsyn[0]);
        #(PERIOD / 4);
        mode = 2'b10;
        clock_on = 1'b0;
        #1;
        expect_idle("after the exit to erase");
        #(PERIOD * 10);
        expect_idle("in erase");
        mode = 2'b00;
        #(PERIOD * 3);
        mode = 2'b11;
        #(PERIOD * 10);
        expect_idle("in program");
        mode = 2'b00;
        #(PERIOD * 3);
        expect_idle("in standby");
        clock_on = 1'b1;
        wait_cycles(2);
        expect_idle("with the clock running in standby");
        pulses_before = readsyn_pulses;
        first_rise_seen = 1'b0;
        a_col = 4'd0;
        mode = 2'b01;
        entry_time = $realtime;
        wait_cycles(settle[0]);
        read_bits(3, 0);
        if (readsyn_pulses != pulses_before + 3) begin
            errors++;
            $display("FAIL %0d ReadSyn pulses in 3 bits after the write", readsyn_pulses - pulses_before);
        end

        if (checks < 500) begin
            errors++;
            $display("FAIL only %0d checks ran", checks);
        end
        if (errors == 0)
            $display("PASS read_sequencer_tb: %0d checks, %0d ReadSyn pulses", checks, readsyn_pulses);
        else
            $display("FAILED read_sequencer_tb: %0d errors in %0d checks", errors, checks);
        $finish;
    end

    initial begin
        #(PERIOD * 2000);
        $display("FAILED read_sequencer_tb: time-out");
        $finish;
    end

endmodule
