// =============================================================================
// model_clear_tb.sv : the model's clear against PD and the supply
// =============================================================================

`timescale 1ns / 1ps

// PD falls at 1000 ns with the supply at 1.2 V, and rises at 3000 ns. It falls
// again at 5000 ns with the supply at 0.5 V, which rises to 1.2 V at 8000 ns.
// The bench prints the time of each rise of the sequencer's clear.
module model_clear_tb;

    real  vdd = 1.2;
    real  outp;
    real  outn;
    logic pd  = 1'b1;
    logic clk = 1'b0;
    logic ready;

    conquad dut (
        .vdd (vdd), .vss (0.0), .xp (0.85), .xn (0.85), .yp (0.68), .yn (0.68),
        .ibias (10.0e-6), .pd (pd), .clk (clk), .outp (outp), .outn (outn), .ready (ready)
    );

    always #50 clk = !clk;

    always @(posedge dut.clr_n) if ($realtime > 2.0) $display("clear_released = %.3f", $realtime);

    initial begin
        #1000 pd = 1'b0;
        #2000 pd = 1'b1;
        vdd = 0.5;
        #2000 pd = 1'b0;
        #3000 vdd = 1.2;
        #2000 $finish;
    end

endmodule
