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
// through a second-order output response of natural frequency FN_MHZ and
// damping ZETA, with the outputs at VOCM*vdd while the bias is off or the
// outputs are shorted. OFFSET and FEEDTHROUGH are parameters of each instance,
// so that two channels can carry different draws (OFFSET_SIGMA and
// FEEDTHROUGH_SIGMA of the package); their defaults are the nominal values.
module conquad
    import conquad_params::*;
#(
    parameter real OFFSET      = conquad_params::OFFSET,       // V
    parameter real FEEDTHROUGH = conquad_params::FEEDTHROUGH   // V/V
) (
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
    logic    armed;
    logic    clr_n;
    logic    clk_gated;
    logic    en;
    logic    shorting;
    logic    prech;
    logic    start    = 1'b1;
    logic    released = 1'b0;
    realtime armed_at = 0.0;

    // A clear held low from time zero raises no negedge, and the flops would
    // stay unknown. Hold it released for the first 1 ns, as the co-simulation
    // top does.
    initial #1 start = 1'b0;

    // The rail-good detector of conquad_iso releases the clear CLEAR_DELAY_NS
    // after PD is low with the supply above RAIL_DETECT_V. The output step
    // below renews released.
    assign rail_ok = (vdd - vss) > RAIL_DETECT_V;
    assign armed   = !pd && rail_ok;

    always @(posedge armed) armed_at = $realtime;

    assign clr_n     = (armed && released) || start;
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
    // Bias
    // -------------------------------------------------------------------------
    // SHORT and PRECH must stay high for BIAS_SETTLE_NS after EN rises, the
    // bias block's settling in its block run. Released earlier, the presets
    // are cut on an unsettled bias, which the model does not follow: both
    // outputs are NaN until EN falls.
    realtime en_rose = 0.0;
    logic    early   = 1'b0;
    real     not_a_number;

    initial not_a_number = $sqrt(-1.0);

    always @(posedge en) en_rose = $realtime;
    always @(negedge en) early = 1'b0;

    always @(negedge shorting or negedge prech)
        if (en === 1'b1 && $realtime - en_rose < BIAS_SETTLE_NS) early = 1'b1;

    // -------------------------------------------------------------------------
    // Static transfer
    // -------------------------------------------------------------------------
    real x;
    real y;
    real target;
    real vcm;

    assign x      = xp - xn;
    assign y      = yp - yn;
    assign target = K * x * y * (1.0 + C3 * y * y) + OFFSET + FEEDTHROUGH * x;
    assign vcm    = VOCM * (vdd - vss) + vss;

    // -------------------------------------------------------------------------
    // Output response, power-down and output short
    // -------------------------------------------------------------------------
    // The bias is good only with the reference current present. While it is
    // off, or while the outputs are shorted and the summing nodes precharged,
    // the difference is held at zero. After the release it follows
    //
    //   d2(vout)/dt2 = WN^2 * (target - vout) - 2 * ZETA * WN * d(vout)/dt
    //
    // in SUBSTEPS steps a nanosecond.
    localparam real STEP_NS  = 1.0;
    localparam int  SUBSTEPS = 10;
    localparam real H_NS     = STEP_NS / SUBSTEPS;
    localparam real WN       = 2.0 * 3.14159265358979 * FN_MHZ * 1.0e-3;   // rad/ns

    real vout  = 0.0;
    real slope = 0.0;

    always #(STEP_NS) begin
        released = armed && ($realtime - armed_at >= CLEAR_DELAY_NS);
        if (!en || shorting || prech || ibias < 0.5 * IBIAS_NOMINAL) begin
            vout  = 0.0;
            slope = 0.0;
        end else begin
            for (int step = 0; step < SUBSTEPS; step++) begin
                slope = slope + H_NS * (WN * WN * (target - vout) - 2.0 * ZETA * WN * slope);
                vout  = vout + H_NS * slope;
            end
        end
    end

    assign outp = early ? not_a_number : vcm + 0.5 * vout;
    assign outn = early ? not_a_number : vcm - 0.5 * vout;

endmodule
