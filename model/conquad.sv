// =============================================================================
// conquad.sv : real-number model of the multiplier macro
// =============================================================================

`timescale 1ns / 1ps

// Pin for pin with spice/conquad.spice. The sequencer is rtl/conquad_seq.sv
// itself, behind the same clear and clock gate as conquad_iso. The analog part
// follows the macro's transfer
//
//   vout = K*x*y*(1 + C3*y^2) + OFFSET + FEEDTHROUGH*x
//
// through one output pole, with the outputs at VOCM*vdd while the bias is off
// or the outputs are shorted.
module conquad
    import conquad_params::*;
(
    input  real  vdd,
    input  real  vss,
    input  real  xp,
    input  real  xn,
    input  real  yp,
    input  real  yn,
    input  real  ibias,
    input  logic pd,
    input  logic clk,
    output real  outp,
    output real  outn,
    output logic ready
);

    // -------------------------------------------------------------------------
    // Clear, clock gate and sequencer
    // -------------------------------------------------------------------------
    logic    rail_ok;
    logic    clr_n;
    logic    clk_gated;
    logic    en;
    logic    shorting;
    logic    prech;
    logic    start    = 1'b1;
    logic    released = 1'b0;
    realtime pd_fell  = 0.0;

    // A clear held low from time zero raises no negedge, and the flops would
    // stay unknown. Hold it released for the first 1 ns, as the co-simulation
    // top does.
    initial #1 start = 1'b0;

    // The clear is held for CLEAR_DELAY_NS after each PD fall, as the
    // rail-good detector of conquad_iso holds it. The output step below
    // renews released.
    always @(negedge pd) pd_fell = $realtime;

    assign rail_ok   = (vdd - vss) > RAIL_DETECT_V;
    assign clr_n     = (!pd && rail_ok && released) || start;
    assign clk_gated = !(clk || pd);

    conquad_seq sequencer (
        .clk      (clk_gated),
        .clr_n    (clr_n),
        .en       (en),
        .shorting (shorting),
        .prech    (prech),
        .ready    (ready)
    );

    // -------------------------------------------------------------------------
    // Static transfer
    // -------------------------------------------------------------------------
    real x;
    real y;
    real target;
    real vout;
    real vcm;

    assign x      = xp - xn;
    assign y      = yp - yn;
    assign target = K * x * y * (1.0 + C3 * y * y) + OFFSET + FEEDTHROUGH * x;
    assign vcm    = VOCM * (vdd - vss) + vss;

    // -------------------------------------------------------------------------
    // Output pole, power-down and output short
    // -------------------------------------------------------------------------
    // The bias is good only with the reference current present. While it is
    // off, or while the outputs are shorted and the summing nodes precharged,
    // the difference is held at zero. After the release it settles through
    // the output pole.
    localparam real STEP_NS = 1.0;

    real decay;
    initial begin
        decay = $exp(-STEP_NS / TAU_NS);
        vout  = 0.0;
    end

    always #(STEP_NS) begin
        released = !pd && ($realtime - pd_fell >= CLEAR_DELAY_NS);
        if (!en || shorting || prech || ibias < 0.5 * IBIAS_NOMINAL)
            vout = 0.0;
        else
            vout = target + (vout - target) * decay;
    end

    assign outp = vcm + 0.5 * vout;
    assign outn = vcm - 0.5 * vout;

endmodule
