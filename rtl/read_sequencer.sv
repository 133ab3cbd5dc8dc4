// Read sequencer that times precharge, ReadSyn and the read word line of every bit.
`timescale 1ns/1ps  // d_cosim steps Icarus in units of the precision, so edges keep their analog time

module read_sequencer #(
    parameter int SETTLE_CYCLES = 8  // read entry settle, 3.125 us at 2.56 MHz
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic [3:0] a_col,
    output logic       pre_n,
    output logic       readsyn,
    output logic       rwl_en,
    output logic [3:0] col,
    output logic       ready
);

    localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1) > 0 ? $clog2(SETTLE_CYCLES + 1) : 1;
    localparam logic [1:0] MODE_READ = 2'b01;

    logic                  reading;
    logic [COUNT_BITS-1:0] settle_count;  // settle cycles done since read entry
    logic                  framing;       // bit frames running
    logic [1:0]            phase;         // cycle within the bit

    assign reading = (mode == MODE_READ);

    // SETTLE AND FRAME COUNTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_count <= '0;
            framing      <= 1'b0;
            phase        <= 2'd0;
        end else if (!reading) begin
            settle_count <= '0;
            framing      <= 1'b0;
            phase        <= 2'd0;
        end else if (!framing) begin
            if (settle_count == COUNT_BITS'(SETTLE_CYCLES)) begin
                framing <= 1'b1;
                phase   <= 2'd0;
            end else begin
                settle_count <= settle_count + 1'b1;
            end
        end else begin
            phase <= phase + 2'd1;
        end
    end

    // OUTPUTS
    // Each output is set at the edge that opens the cycle it belongs to, so the next phase is decoded here.
    logic       starting;
    logic [1:0] next_phase;

    assign starting   = reading && !framing && settle_count == COUNT_BITS'(SETTLE_CYCLES);
    assign next_phase = starting ? 2'd0 : phase + 2'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_n   <= 1'b1;
            readsyn <= 1'b0;
            rwl_en  <= 1'b0;
            col     <= 4'd0;
            ready   <= 1'b0;
        end else if (!reading || !(framing || starting)) begin
            pre_n   <= 1'b1;
            readsyn <= 1'b0;
            rwl_en  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            case (next_phase)
                2'd0: begin
                    pre_n <= 1'b0;
                    col   <= a_col;
                    ready <= 1'b0;
                end
                2'd1: begin
                    pre_n   <= 1'b1;
                    readsyn <= 1'b1;
                    rwl_en  <= 1'b1;
                end
                2'd2: begin
                    readsyn <= 1'b0;
                    rwl_en  <= 1'b0;
                    ready   <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule
