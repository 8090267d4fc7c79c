// =============================================================================
// model_tb.sv : model runs, gain points, y sweep and two sines
// =============================================================================

`timescale 1ns / 1ps

// +mode=gain prints the settled output at y = +75 mV and -75 mV with x at
// full scale, for the model bench. +mode=ac drives y with a 10 mV cosine at
// +points frequencies from +fstart_hz to +fstop_hz, log spaced, with x at full
// scale, and writes the output's phasor at each against y's. +mode=sweep
// writes the settled output at each y from -150 mV to +150 mV with x at full
// scale. +mode=sines drives x = A cos(wt) and y = A cos(wt - phase) at
// +freq_hz and writes the output every +step_ns for +periods periods after 20
// settling periods. +vdd sets the supply.
module model_tb;

    real    vdd      = 1.2;
    real    xcm      = 0.85;
    real    ycm      = 0.68;
    real    x        = 0.0;
    real    y        = 0.0;
    real    ibias    = 10.0e-6;
    real    outp;
    real    outn;
    logic   pd       = 1'b1;
    logic   clk      = 1'b0;
    logic   ready;

    real    amplitude = 0.15;
    real    freq_hz   = 50.0e3;
    real    phase_deg = 60.0;
    real    step_ns   = 10.0;
    integer periods   = 20;
    integer points    = 301;
    real    fstart_hz = 100.0e3;
    real    fstop_hz  = 20.0e6;
    string  mode      = "sweep";

    real    pi = 3.14159265358979;
    real    t0;
    real    re;
    real    im;
    real    at_zero;
    integer index;

    // slowest time constant of the output response
    function automatic real response_ns();
        real wn;
        wn = 2.0 * pi * conquad_params::FN_MHZ * 1.0e-3;
        if (conquad_params::ZETA < 1.0)
            return 1.0 / (conquad_params::ZETA * wn);
        return 1.0 / (wn * (conquad_params::ZETA - $sqrt(conquad_params::ZETA ** 2 - 1.0)));
    endfunction

    // Phasor of the output against a 10 mV cosine on y at one frequency,
    // after 10 response times and one period, over whole periods of at least
    // 2 us. The output is sampled half a nanosecond off the model's steps.
    // Subtract the output at y = 0 first: the window is whole nanoseconds, not
    // exactly whole periods, and would let an offset leak into the phasor.
    task automatic phasor(input real freq_hz, input real at_zero, output real re, output real im);
        real    period_ns;
        real    phase;
        real    out;
        integer cycles;
        integer samples;

        period_ns = 1.0e9 / freq_hz;
        cycles    = $rtoi($ceil(2000.0 / period_ns));
        samples   = $rtoi($ceil(period_ns * cycles));
        t0        = $realtime + 0.5;
        #0.5;
        while ($realtime - t0 < 10.0 * response_ns() + period_ns) begin
            y = 0.01 * $cos(2.0 * pi * freq_hz * ($realtime - t0) * 1.0e-9);
            #1;
        end
        re = 0.0;
        im = 0.0;
        for (index = 0; index < samples; index = index + 1) begin
            phase = 2.0 * pi * freq_hz * ($realtime - t0) * 1.0e-9;
            y     = 0.01 * $cos(phase);
            out   = outp - outn - at_zero;
            re    = re + out * $cos(phase);
            im    = im - out * $sin(phase);
            #1;
        end
        re = 2.0 * re / samples / 0.01;
        im = 2.0 * im / samples / 0.01;
    endtask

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

    initial begin
        if ($value$plusargs("mode=%s", mode)) ;
        if ($value$plusargs("vdd=%f", vdd)) ;
        if ($value$plusargs("freq_hz=%f", freq_hz)) ;
        if ($value$plusargs("phase_deg=%f", phase_deg)) ;
        if ($value$plusargs("periods=%d", periods)) ;
        if ($value$plusargs("points=%d", points)) ;
        if ($value$plusargs("step_ns=%f", step_ns)) ;
        if ($value$plusargs("fstart_hz=%f", fstart_hz)) ;
        if ($value$plusargs("fstop_hz=%f", fstop_hz)) ;

        #1000 pd = 1'b0;
        #6000;
        if (ready !== 1'b1) begin
            $display("error: READY not high 6 us after PD fell");
            $fatal(1);
        end

        if (mode == "gain") begin
            x = amplitude;
            y = amplitude / 2.0;
            #(40 * response_ns());
            $display("vout_pos = %.9e", outp - outn);
            y = -amplitude / 2.0;
            #(40 * response_ns());
            $display("vout_neg = %.9e", outp - outn);
        end else if (mode == "ac") begin
            x = amplitude;
            #(40 * response_ns());
            at_zero = outp - outn;
            $display("frequency re im");
            for (integer point = 0; point < points; point = point + 1) begin
                freq_hz = fstart_hz * (fstop_hz / fstart_hz) ** (1.0 * point / (points - 1));
                phasor(freq_hz, at_zero, re, im);
                $display("%.9e %.9e %.9e", freq_hz, re, im);
            end
        end else if (mode == "sweep") begin
            x = amplitude;
            $display("y out");
            for (index = 0; index < points; index = index + 1) begin
                y = -amplitude + 2.0 * amplitude * index / (points - 1);
                #(20 * response_ns());
                $display("%.9e %.9e", y, outp - outn);
            end
        end else begin
            t0 = $realtime;
            $display("time out");
            while ($realtime - t0 <= (20 + periods) * 1.0e9 / freq_hz + step_ns) begin
                x = amplitude * $cos(2.0 * pi * freq_hz * ($realtime - t0) * 1.0e-9);
                y = amplitude * $cos(2.0 * pi * freq_hz * ($realtime - t0) * 1.0e-9 - phase_deg * pi / 180.0);
                if ($realtime - t0 >= 20 * 1.0e9 / freq_hz)
                    $display("%.9e %.9e", ($realtime - t0) * 1.0e-9, outp - outn);
                #(step_ns);
            end
        end
        $finish;
    end

endmodule
