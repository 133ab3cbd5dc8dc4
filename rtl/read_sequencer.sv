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

    localparam int SYNC_STAGES = 2;
    localparam int COUNT_END = SETTLE_CYCLES - SYNC_STAGES;  // settle edges left after the synchroniser
    localparam int COUNT_BITS = $clog2(COUNT_END + 1) > 0 ? $clog2(COUNT_END + 1) : 1;
    localparam logic [1:0] MODE_READ = 2'b01;

    if (COUNT_END < 0) begin : settle_too_short
        $error("SETTLE_CYCLES must cover the synchroniser stages");
    end

    logic                  read_clear_n;  // low in reset and whenever MODE is outside read
    logic [1:0]            entry_sync;
    logic                  entered;       // read entry seen by two clock edges
    logic [COUNT_BITS-1:0] settle_count;  // settle edges done since the synchroniser
    logic                  framing;       // bit frames running
    logic [1:0]            phase;         // cycle within the bit

    // READ CLEAR
    // MODE may leave read with the clock stopped, so the frame and the outputs are cleared asynchronously from the
    // MODE decode. Only the first synchroniser stage can change at the release of this clear, because every other
    // flop it clears waits for entered.
    assign read_clear_n = rst_n && mode == MODE_READ;

    // READ ENTRY SYNCHRONISER
    always_ff @(posedge clk or negedge read_clear_n) begin
        if (!read_clear_n)
            entry_sync <= 2'b00;
        else
            entry_sync <= {entry_sync[0], 1'b1};
    end

    assign entered = entry_sync[1];

    // SETTLE AND FRAME COUNTERS
    // The two synchroniser edges are part of the settle, so the first frame still opens at the ninth edge.
    always_ff @(posedge clk or negedge read_clear_n) begin
        if (!read_clear_n) begin
            settle_count <= '0;
            framing      <= 1'b0;
            phase        <= 2'd0;
        end else if (!entered) begin
            settle_count <= '0;
            framing      <= 1'b0;
            phase        <= 2'd0;
        end else if (!framing) begin
            if (settle_count == COUNT_BITS'(COUNT_END)) begin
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

    assign starting   = entered && !framing && settle_count == COUNT_BITS'(COUNT_END);
    assign next_phase = starting ? 2'd0 : phase + 2'd1;

    always_ff @(posedge clk or negedge read_clear_n) begin
        if (!read_clear_n) begin
            pre_n   <= 1'b1;
            readsyn <= 1'b0;
            rwl_en  <= 1'b0;
            ready   <= 1'b0;
        end else if (!entered || !(framing || starting)) begin
            pre_n   <= 1'b1;
            readsyn <= 1'b0;
            rwl_en  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            case (next_phase)
                2'd0: begin
                    pre_n <= 1'b0;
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

    // COLUMN
    // The column is held through a read exit and taken again at the next cycle 0, so it is cleared by reset alone.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            col <= 4'd0;
        end else if (entered && (framing || starting) && next_phase == 2'd0) begin
            col <= a_col;
        end
    end

endmodule
