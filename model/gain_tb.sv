// =============================================================================
// gain_tb.sv : model output at x full scale, y at +/-75 mV
// =============================================================================

`timescale 1ns / 1ps

module gain_tb;

    real  vdd   = 1.2;
    real  xcm   = 0.85;
    real  ycm   = 0.68;
    real  x     = 0.15;
    real  y     = 0.075;
    real  ibias = 10.0e-6;
    real  outp;
    real  outn;
    logic pd    = 1'b1;
    logic clk   = 1'b0;
    logic ready;

    conquad dut (
        .vdd   (vdd),
        .vss   (0.0),
        .xp    (xcm + x / 2.0),
        .xn    (xcm - x / 2.0),
        .yp    (ycm + y / 2.0),
        .yn    (ycm - y / 2.0),
        .ibias (ibias),
        .pd    (pd),
        .clk   (clk),
        .outp  (outp),
        .outn  (outn),
        .ready (ready)
    );

    always #50 clk = !clk;

    // wake up, then settle 40 output time constants at each y
    initial begin
        if ($value$plusargs("vdd=%f", vdd)) ;
        #1000 pd = 1'b0;
        #6000;
        if (ready !== 1'b1) begin
            $display("error: READY not high 6 us after PD fell");
            $fatal(1);
        end
        y = 0.075;
        #(40 * conquad_params::TAU_NS);
        $display("vout_pos = %.9e", outp - outn);
        y = -0.075;
        #(40 * conquad_params::TAU_NS);
        $display("vout_neg = %.9e", outp - outn);
        $finish;
    end

endmodule
