// =============================================================================
// conquad_seq.sv : wake-up sequencer for the multiplier macro
// =============================================================================

`timescale 1ns / 1ps

module conquad_seq #(
    parameter int SYNC_CYCLES   = 2,
    parameter int BIAS_CYCLES   = 12,
    parameter int SETTLE_CYCLES = 21
) (
    input  logic clk,
    input  logic clr_n,
    output logic en,
    output logic shorting,
    output logic prech,
    output logic ready
);

    localparam int LAST  = BIAS_CYCLES + SETTLE_CYCLES - 1;
    localparam int WIDTH = $clog2(LAST + 2);

    logic [SYNC_CYCLES-1:0] sync;
    logic [WIDTH-1:0]       count;

    // clear release synchroniser
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) sync <= '0;
        else        sync <= {sync[SYNC_CYCLES-2:0], 1'b1};
    end

    assign en = sync[SYNC_CYCLES-1];

    // phase counter, stops at READY
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n)             count <= '0;
        else if (en && !ready)  count <= count + 1'b1;
    end

    // outputs straight from flops to keep them glitch free
    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            shorting <= 1'b1;
            prech    <= 1'b1;
            ready    <= 1'b0;
        end else if (en) begin
            if (count == WIDTH'(BIAS_CYCLES - 1)) begin
                shorting <= 1'b0;
                prech    <= 1'b0;
            end
            if (count == WIDTH'(LAST)) ready <= 1'b1;
        end
    end

endmodule
