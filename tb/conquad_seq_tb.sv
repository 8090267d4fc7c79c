// =============================================================================
// conquad_seq_tb.sv : self-checking wake-up bench around the model
// =============================================================================

`timescale 1ns / 1ps

module conquad_seq_tb;
    import conquad_params::*;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    localparam real HALF_NS     = 50.0;       // 10 MHz CLK
    localparam real VDD         = 1.2;
    localparam real X_CM        = 0.85;
    localparam real Y_CM        = 0.68;
    localparam real X_DIFF      = 0.150;      // full scale
    localparam real Y_DIFF      = 0.075;
    localparam real IBIAS       = 10.0e-6;
    localparam real SETTLED     = 0.01;       // share of final value
    // Restart off the 50 ns toggle grid, so that the restart and a toggle
    // never fall in the same time step.
    localparam real STOP_NS     = 3010.0;
    localparam int  HOLD_CYCLES = 20;
    localparam real WATCHDOG_NS = 2.0e6;

    real  vdd   = VDD;
    real  vss   = 0.0;
    real  xp    = X_CM + 0.5 * X_DIFF;
    real  xn    = X_CM - 0.5 * X_DIFF;
    real  yp    = Y_CM + 0.5 * Y_DIFF;
    real  yn    = Y_CM - 0.5 * Y_DIFF;
    real  ibias = IBIAS;
    logic pd    = 1'b1;
    logic clk   = 1'b1;
    real  outp;
    real  outn;
    logic ready;

    conquad dut (
        .vdd   (vdd),
        .vss   (vss),
        .xp    (xp),
        .xn    (xn),
        .yp    (yp),
        .yn    (yn),
        .ibias (ibias),
        .pd    (pd),
        .clk   (clk),
        .outp  (outp),
        .outn  (outn),
        .ready (ready)
    );

    // {EN, SHORT, PRECH, READY}
    wire [3:0] levels = {dut.en, dut.shorting, dut.prech, ready};
    localparam logic [3:0] POWER_DOWN = 4'b0110;

    // -------------------------------------------------------------------------
    // Check counter
    // -------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    function automatic void check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    task automatic finish();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // -------------------------------------------------------------------------
    // Sequence edges, in CLK falls after the release of the model's clear
    // -------------------------------------------------------------------------
    // From the sequencer's specification, not from its parameters, so that a
    // count slip in the RTL fails here: EN after the two-flop synchroniser,
    // SHORT and PRECH released after 12 bias cycles, READY after 21 settling
    // cycles.
    localparam int en_edge      = 2;
    localparam int release_edge = 14;
    localparam int ready_edge   = 35;

    function automatic logic [3:0] expected(logic power_down, int falls);
        if (power_down) return POWER_DOWN;
        return {falls >= en_edge, falls < release_edge, falls < release_edge,
                falls >= ready_edge};
    endfunction

    // -------------------------------------------------------------------------
    // Clock with stop
    // -------------------------------------------------------------------------
    bit       clk_run    = 1'b1;
    int       stop_at    = -1;
    logic     stop_level = 1'b1;
    int       falls      = 0;
    realtime  fall_time  = -1.0;
    realtime  pd_rise_at = -1.0;
    realtime  pd_fall_at = -1.0;

    always #(HALF_NS) if (clk_run) clk = !clk;

    task automatic stop_clock();
        stop_at = -1;
        if (stop_level) @(posedge clk);
        clk_run = 1'b0;
        #(STOP_NS / 2);
        check_levels($sformatf("CLK held %b", stop_level));
        #(STOP_NS / 2);
        clk_run = 1'b1;
    endtask

    // The model holds its clear for the rail-good detector's delay after PD
    // falls, and the sequencer counts from the release.
    always @(negedge clk) begin
        fall_time = $realtime;
        if (!pd && dut.clr_n) begin
            falls++;
            if (falls == stop_at) stop_clock();
        end
    end

    // -------------------------------------------------------------------------
    // Level and timing monitors
    // -------------------------------------------------------------------------
    bit watching = 1'b0;

    task automatic check_levels(string where);
        logic [3:0] want;

        want = expected(pd, falls);
        check(!$isunknown(levels) && outp == outp && outn == outn,
              $sformatf("%s: output unknown, EN SHORT PRECH READY = %b", where, levels));
        check(levels === want,
              $sformatf("%s: PD %b after %0d CLK falls, EN SHORT PRECH READY = %b, expected %b",
                        where, pd, falls, levels, want));
    endtask

    always @(posedge clk) if (watching) check_levels("CLK rise");

    // An output may move only at a CLK fall with PD low, or as PD rises.
    always @(levels) if (watching)
        check((!pd && $realtime == fall_time) || $realtime == pd_rise_at,
              $sformatf("EN SHORT PRECH READY moved to %b away from a CLK fall or PD rise",
                        levels));

    // transitions of one wake-up
    int      en_changes;
    int      short_changes;
    int      prech_changes;
    int      ready_changes;
    int      en_at;
    int      short_at;
    int      prech_at;
    int      ready_at;
    realtime short_time;
    realtime prech_time;
    real     out_at_ready;

    always @(dut.en) if (watching && !pd) begin
        en_changes++;
        en_at = falls;
    end

    always @(dut.shorting) if (watching && !pd) begin
        short_changes++;
        short_at   = falls;
        short_time = $realtime;
    end

    always @(dut.prech) if (watching && !pd) begin
        prech_changes++;
        prech_at   = falls;
        prech_time = $realtime;
    end

    always @(ready) if (watching && !pd) begin
        ready_changes++;
        ready_at     = falls;
        out_at_ready = outp - outn;
    end

    // -------------------------------------------------------------------------
    // Waits with time-out
    // -------------------------------------------------------------------------
    task automatic wait_falls(int target, realtime limit, string what, output bit ok);
        realtime deadline;

        deadline = $realtime + limit;
        while (falls < target && $realtime < deadline) #1;
        ok = falls >= target;
        check(ok, $sformatf("%s: time-out waiting for CLK fall %0d", what, target));
    endtask

    function automatic real cycles_ns(int cycles);
        return 2.0 * HALF_NS * cycles;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Power-down and wake-up
    // -------------------------------------------------------------------------
    // Drop PD so that the clear's release, CLEAR_DELAY_NS later, falls a
    // quarter period after a CLK rise, between CLK edges, and every count is
    // exact.
    localparam real PD_PHASE_NS = HALF_NS / 2 - CLEAR_DELAY_NS
                                  + 2.0 * HALF_NS * $ceil((CLEAR_DELAY_NS - HALF_NS / 2) / (2.0 * HALF_NS));

    task automatic drop_pd(string label);
        @(posedge clk);
        #(PD_PHASE_NS);
        falls         = 0;
        en_changes    = 0;
        short_changes = 0;
        prech_changes = 0;
        ready_changes = 0;
        out_at_ready  = 1.0e9;
        pd_fall_at    = $realtime;
        pd = 1'b0;
        #1 check_levels({label, ": PD fall"});
    endtask

    task automatic raise_pd(string label);
        pd_rise_at = $realtime;
        pd = 1'b1;
        #0.001 check(levels === POWER_DOWN,
                     $sformatf("%s: PD rise after %0d CLK falls, EN SHORT PRECH READY = %b, expected %b",
                               label, falls, levels, POWER_DOWN));
        repeat (3) @(posedge clk);
    endtask

    // PD is high on entry and stays low on return.
    task automatic wake(string label);
        bit      ok;
        real     final_out;
        real     target;
        real     low;
        real     high;
        real     out;
        realtime limit;
        realtime deadline;

        drop_pd(label);
        limit = cycles_ns(ready_edge + 5) + (stop_at >= 0 ? STOP_NS + cycles_ns(1) : 0.0);
        wait_falls(ready_edge, limit, label, ok);
        if (!ok) return;

        // output after READY, until the hold ends
        #0.001;
        low      = outp - outn;
        high     = low;
        deadline = $realtime + cycles_ns(HOLD_CYCLES + 5);
        while (falls < ready_edge + HOLD_CYCLES && $realtime < deadline) begin
            #1;
            out  = outp - outn;
            low  = out < low ? out : low;
            high = out > high ? out : high;
        end
        check(falls >= ready_edge + HOLD_CYCLES, {label, ": time-out in the hold after READY"});
        final_out = outp - outn;

        // order and exact counts
        check(en_changes == 1 && en_at == en_edge,
              $sformatf("%s: EN changed %0d times, last at CLK fall %0d, expected once at %0d",
                        label, en_changes, en_at, en_edge));
        check(short_changes == 1 && short_at == release_edge,
              $sformatf("%s: SHORT changed %0d times, last at CLK fall %0d, expected once at %0d",
                        label, short_changes, short_at, release_edge));
        check(prech_changes == 1 && prech_at == release_edge,
              $sformatf("%s: PRECH changed %0d times, last at CLK fall %0d, expected once at %0d",
                        label, prech_changes, prech_at, release_edge));
        check(short_time == prech_time,
              $sformatf("%s: SHORT fell at %0.3f ns, PRECH at %0.3f ns", label, short_time,
                        prech_time));
        check(ready_changes == 1 && ready_at == ready_edge,
              $sformatf("%s: READY changed %0d times, last at CLK fall %0d, expected once at %0d",
                        label, ready_changes, ready_at, ready_edge));

        // output settled at READY and after it
        target = K * X_DIFF * Y_DIFF * (1.0 + C3 * Y_DIFF * Y_DIFF) + dut.OFFSET
                 + dut.FEEDTHROUGH * X_DIFF;
        check(magnitude(final_out - target) <= SETTLED * magnitude(target),
              $sformatf("%s: final output %0.6f V, model transfer %0.6f V", label, final_out,
                        target));
        check(magnitude(out_at_ready - final_out) <= SETTLED * magnitude(final_out),
              $sformatf("%s: output %0.6f V at READY, final %0.6f V", label, out_at_ready,
                        final_out));
        check(high - final_out <= SETTLED * magnitude(final_out)
              && final_out - low <= SETTLED * magnitude(final_out),
              $sformatf("%s: output %0.6f to %0.6f V after READY, final %0.6f V", label, low,
                        high, final_out));
    endtask

    // PD rises after a given number of CLK falls, then a full wake-up.
    task automatic abort(int after_falls, real delay_ns, string phase);
        string label;
        bit    ok;

        label = $sformatf("PD raised %s, %0d falls + %0.0f ns", phase, after_falls, delay_ns);
        drop_pd(label);
        wait_falls(after_falls, cycles_ns(after_falls + 2), label, ok);
        if (!ok) begin
            raise_pd(label);
            return;
        end
        #((after_falls > 0 ? fall_time : pd_fall_at) + delay_ns - $realtime);
        raise_pd(label);
        wake({label, ", restart"});
        raise_pd({label, ", restart"});
    endtask

    // in CLK's low half, then in its high half
    task automatic abort_both(int after_falls, string phase);
        abort(after_falls, 20.0, phase);
        abort(after_falls, 70.0, phase);
    endtask

    task automatic stopped(int after_falls, logic level, string phase);
        string label;

        label      = $sformatf("CLK held %b %s, after CLK fall %0d", level, phase, after_falls);
        stop_at    = after_falls;
        stop_level = level;
        wake(label);
        check(stop_at == -1, {label, ": CLK was never stopped"});
        stop_at = -1;
        raise_pd(label);
    endtask

    task automatic stop_in_every_phase(logic level);
        stopped(en_edge - 1, level, "before EN");
        stopped(en_edge + 3, level, "in the bias count");
        stopped(release_edge - 1, level, "before the release");
        stopped(release_edge + 5, level, "in the settle count");
        stopped(ready_edge - 1, level, "before READY");
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        #(WATCHDOG_NS);
        check(1'b0, "watchdog: the run did not end");
        finish();
    end

    initial begin
        repeat (3) @(posedge clk);
        watching = 1'b1;
        repeat (2) @(posedge clk);

        // plain wake-up
        wake("first wake-up");
        raise_pd("first wake-up");

        // PD raised in every phase
        abort(0, 10.0, "before EN");
        for (int n = 1; n < en_edge; n++) abort_both(n, "before EN");
        abort_both(en_edge, "in the bias count");
        abort_both(en_edge + 1, "in the bias count");
        abort_both((en_edge + release_edge) / 2, "in the bias count");
        abort_both(release_edge - 1, "in the bias count");
        abort_both(release_edge, "after the release");
        abort_both(release_edge + 1, "after the release");
        abort_both(release_edge + 2, "in the settle count");
        abort_both((release_edge + ready_edge) / 2, "in the settle count");
        abort_both(ready_edge - 1, "in the settle count");
        abort_both(ready_edge, "after READY");
        abort_both(ready_edge + 1, "after READY");
        abort_both(ready_edge + 5, "after READY");

        // CLK stopped and restarted
        stop_in_every_phase(1'b1);
        stop_in_every_phase(1'b0);

        finish();
    end

endmodule
