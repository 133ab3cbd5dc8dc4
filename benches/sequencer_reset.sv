// Reset test of the read sequencer inside the macro model: no output may be unknown once reset is asserted.
`timescale 1ns/1ps

module sequencer_reset;

    logic       rst_n;         // unknown until the host drives it, as at power-up
    logic [3:0] a_row = 4'd6;

`include "model_harness.svh"

    // CHECKS
    // The sequencer's own flops are checked with the outputs, because the read entry synchroniser and the frame
    // counters decide every later output.
    logic [8:0]  outputs;
    logic [15:0] state;
    assign outputs = {dut.pre_n, dut.readsyn, dut.rwl_en, dut.col, ready, dout};
    assign state = {dut.sequencer.entry_sync, dut.sequencer.settle_count, dut.sequencer.framing, dut.sequencer.phase};

    bit armed = 1'b0;
    int unknown_outputs = 0;
    int checks = 0;

    task automatic check(input string when);
        if (!armed)
            return;
        checks++;
        if ($isunknown(outputs) || $isunknown(state)) begin
            unknown_outputs++;
            $display("UNKNOWN t=%0.3f ns %s: pre_n %b readsyn %b rwl_en %b col %b ready %b dout %b, sequencer state %b",
                     $realtime, when, dut.pre_n, dut.readsyn, dut.rwl_en, dut.col, ready, dout, state);
        end
    endtask

    always @(negedge rst_n) begin
        armed = 1'b1;
        #0.001;
        check("reset asserted");
    end

    always @(posedge clk) begin
        #1;
        check("after a rising edge");
    end

    always @(negedge clk)
        check("at a falling edge");

    always @(outputs or state) begin
        #0.001;
        check("after an output change");
    end

    initial begin
        // power-up: RST_N and MODE unknown, reset asserted with the clock stopped, then held over running edges
        mode = 2'bxx;
        #(20);
        rst_n = 1'b0;
        #(100);
        mode = STANDBY;
        #(200);
        clock_running = 1'b1;
        after_edges(4);
        rst_n = 1'b1;
        after_edges(2);

        // first frames after reset
        mode = READ;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            after_edges(bit_index == 0 ? 10 : 4);
            a_col = 4'(bit_index + 1);
        end

        // reset in the middle of a frame, released with the clock running and MODE in read
        after_edges(1);
        rst_n = 1'b0;
        after_edges(2);
        rst_n = 1'b1;
        after_edges(9 + 4 * 4);

        // reset with the clock stopped in ReadSyn's cycle
        after_edges(1);
        clock_running = 1'b0;
        #(PERIOD);
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        #(PERIOD);
        clock_running = 1'b1;
        after_edges(9 + 4 * 4);
        mode = STANDBY;
        after_edges(4);

        // read exit with the clock stopped in ReadSyn's cycle, a write without the clock, and a new entry
        mode = READ;
        after_edges(10);
        mode = ERASE;
        clock_running = 1'b0;
        #(1e3);
        mode = STANDBY;
        #(1e3);
        mode = READ;
        #(1e3);
        clock_running = 1'b1;
        after_edges(9 + 4 * 2);
        mode = STANDBY;
        after_edges(4);

        $display("output_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
