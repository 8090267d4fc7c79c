// =============================================================================
// model_instances_tb.sv : two model instances with own offset and feedthrough
// =============================================================================

`timescale 1ns / 1ps

// One instance keeps the package's defaults, the other sets OFFSET = 12 mV and
// FEEDTHROUGH = 0.03. Both see the same inputs. The bench prints each
// instance's settled output at x = +150 mV and x = -150 mV with y = +50 mV.
module model_instances_tb;

    real  x     = 0.0;
    real  y     = 0.05;
    real  outp_a;
    real  outn_a;
    real  outp_b;
    real  outn_b;
    logic pd    = 1'b1;
    logic clk   = 1'b0;
    logic ready_a;
    logic ready_b;

    conquad nominal (
        .vdd (1.2), .vss (0.0), .xp (0.85 + x / 2.0), .xn (0.85 - x / 2.0),
        .yp (0.68 + y / 2.0), .yn (0.68 - y / 2.0), .ibias (10.0e-6), .pd (pd), .clk (clk),
        .outp (outp_a), .outn (outn_a), .ready (ready_a)
    );

    conquad #(.OFFSET(0.012), .FEEDTHROUGH(0.03)) channel (
        .vdd (1.2), .vss (0.0), .xp (0.85 + x / 2.0), .xn (0.85 - x / 2.0),
        .yp (0.68 + y / 2.0), .yn (0.68 - y / 2.0), .ibias (10.0e-6), .pd (pd), .clk (clk),
        .outp (outp_b), .outn (outn_b), .ready (ready_b)
    );

    always #50 clk = !clk;

    initial begin
        #1000 pd = 1'b0;
        #6000;
        if (ready_a !== 1'b1 || ready_b !== 1'b1) begin
            $display("error: READY not high 6 us after PD fell");
            $fatal(1);
        end
        x = 0.15;
        #20000;
        $display("nominal_pos = %.9e", outp_a - outn_a);
        $display("channel_pos = %.9e", outp_b - outn_b);
        x = -0.15;
        #20000;
        $display("nominal_neg = %.9e", outp_a - outn_a);
        $display("channel_neg = %.9e", outp_b - outn_b);
        $finish;
    end

endmodule
