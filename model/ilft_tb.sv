// ---------------------------------------------------------------------------
// model/ilft_tb.sv   lock edges, lock time and ripple of ilft_model
// ---------------------------------------------------------------------------

`timescale 1ps / 1fs

module ilft_tb;

    localparam real TWO_PI = 6.283185307179586;
    localparam real DEGREE = TWO_PI / 360.0;
    localparam int  MAX_STEPS = 5000000;       // RK4 steps of any one run

    // RK4 with at most 0.2 rad of theta a step errs by about 3e-6 rad a step.
    // The lock edges do not depend on the step at all, because every RK4
    // stage stays put at an equilibrium of the equation.
    localparam real STEP_PHASE = 0.2;          // rad
    localparam int  EDGE_STEPS = 10;           // RK4 steps a clock

    // ------------------------------------------------------------ edge search
    // Outside an edge by d, theta turns at 2 pi d or faster, so the window
    // sees LOCK_SPAN once d exceeds 1.7 MHz. Inside by d, theta relaxes at
    // 2 pi sqrt(2 h d), and the settling time gives SETTLE_SPANS of that rate
    // at d = NEAR, so every detuning further inside is called locked.
    localparam real FIRST_OFFSET = 0.25e9;     // Hz, first step out from the centre
    localparam int  OUT_STEPS    = 12;         // doublings before giving up
    localparam real RESOLUTION   = 4.0e6;      // Hz, width of the final bracket
    localparam real LOCK_SPAN    = 3.0;        // deg
    localparam real WINDOW       = 5.0e-9;     // s
    localparam real NEAR         = 2.0e6;      // Hz
    localparam real SETTLE_SPANS = 6.0;

    // ------------------------------------------------------------ lock time
    // one RK4 step a clock, so that theta is known at every step
    localparam real SETTLED      = 5.0;        // deg either side of the final value, as in the function bench
    localparam int  LOCK_STEPS   = 50;         // steps in 1 / (2 pi h)
    localparam int  LOCK_RUN     = 40;         // run length, in 1 / (2 pi h)
    localparam int  LOCK_COUNT   = LOCK_STEPS * LOCK_RUN;

    // ------------------------------------------------------------ ripple
    // The ripple is a staircase of RIPPLE_TICKS clocks a period. Locked,
    // theta relaxes at no more than 2 pi h, and a step of RIPPLE_PHASE / (2 pi h)
    // gives the same peaks as one ten times shorter to 1e-6. The step is
    // far longer than an edge probe's, and 1 MHz takes 15000 steps a period
    // at h = 1.2 GHz.
    localparam int  RIPPLE_TICKS  = 200;
    localparam real RIPPLE_PHASE  = 0.5;       // rad
    localparam real RIPPLE_SETTLE = 15.0;      // lock time constants before the window
    localparam real RIPPLE_WINDOW = 20.0e-9;   // s, shortest window, two periods or more

    // ------------------------------------------------------------ model
    logic       clk = 0;
    logic       reset = 1;
    real        step = 1.0e-12;     // s, one RK4 step
    int         steps = 1;          // RK4 steps a clock
    real        theta_reset = 0.0;
    real        f_lo = 25.7e9;
    real        pin_dbm = 0.0;
    real        vcore = 1.5;
    logic [1:0] band = 0;
    real        theta, f_out, f_centre, half_width, i3;
    logic       ready;

    ilft_model dut (
        .clk(clk), .reset(reset), .step(step), .steps(steps), .theta_reset(theta_reset),
        .f_lo(f_lo), .pin_dbm(pin_dbm), .vcore(vcore), .band(band), .theta(theta),
        .f_out(f_out), .f_centre(f_centre), .half_width(half_width), .i3(i3), .ready(ready));

    // ------------------------------------------------------------ stepping
    real half = 0.5;        // ps, half a clock
    real t_start;           // ps, LO switched on
    real low_theta, high_theta;
    real ripple_amp = 0.0, ripple_hz, ripple_mid;
    int  probes = 0;

    // A clock is a whole 2 fs, so that both of its phases fall on the 1 fs
    // grid, and the RK4 step is an exact share of it.
    task automatic timing(input real longest, input int per_clock, input int clocks,
                          input string what);
        real clock;
        clock = 2.0e-15 * $floor(longest * per_clock / 2.0e-15 + 1.0e-6);
        if (clock < 2.0e-15) clock = 2.0e-15;
        steps = per_clock;
        step = clock / per_clock;
        half = clock * 0.5e12;
        if (clocks > MAX_STEPS / per_clock)
            $fatal(1, "ilft_tb: %s would take %0d clocks of %0d steps, more than %0d steps",
                   what, clocks, per_clock, MAX_STEPS);
    endtask

    // The model integrates at each rising edge with the inputs it sees there,
    // and the ripple is set at the falling edge, so it is sampled in the
    // middle of every clock.
    task automatic advance(input int count, input bit track);
        repeat (count) begin
            #(half) clk = 1;
            #(half) clk = 0;
            if (track) begin
                if (theta < low_theta) low_theta = theta;
                if (theta > high_theta) high_theta = theta;
            end
            if (ripple_amp != 0.0)
                vcore = ripple_mid + ripple_amp * $sin(TWO_PI * ripple_hz * ($realtime - t_start) * 1.0e-12);
        end
    endtask

    // theta loaded, the operating point updated, and the LO on from the rising edge
    task automatic restart(input real theta_start);
        reset = 1;
        theta_reset = theta_start;
        #(half) clk = 1;
        t_start = $realtime;
        #(half) clk = 0;
        reset = 0;
        if (ripple_amp != 0.0)
            vcore = ripple_mid + ripple_amp * $sin(TWO_PI * ripple_hz * ($realtime - t_start) * 1.0e-12);
    endtask

    // ------------------------------------------------------------ figures
    task automatic figure(input string name, input real value);
        $display("%s = %.9g", name, value);
    endtask

    function automatic string tag(input real value);
        return value < 0.0 ? "m" : "p";
    endfunction

    task automatic real_arg(input string name, input bit required, input real fallback,
                            output real value);
        string text;
        if ($value$plusargs({name, "=%s"}, text)) begin
            if (!dut.is_number(text)) $fatal(1, "ilft_tb: +%s=%s is not a number", name, text);
            value = text.atoreal();
        end else if (required) begin
            $fatal(1, "ilft_tb: +%s is needed in this mode", name);
        end else begin
            value = fallback;
        end
    endtask

    // ------------------------------------------------------------ lock test
    task automatic probe(input real f_target, output bit locked);
        real longest;
        int  settle_count, window_count;
        f_lo = f_target / 3.0;
        restart(0.0);
        longest = STEP_PHASE / (TWO_PI * ($abs(f_centre - 3.0 * f_lo) + half_width));
        settle_count = $rtoi($ceil(SETTLE_SPANS / (TWO_PI * $sqrt(2.0 * half_width * NEAR))
                                   / (longest * EDGE_STEPS)));
        window_count = $rtoi($ceil(WINDOW / (longest * EDGE_STEPS)));
        timing(longest, EDGE_STEPS, settle_count + window_count,
               $sformatf("probe at %.4f GHz", f_target / 1e9));
        advance(settle_count, 0);
        low_theta = theta;
        high_theta = theta;
        advance(window_count, 1);
        locked = high_theta - low_theta < LOCK_SPAN * DEGREE;
        probes++;
    endtask

    // ------------------------------------------------------------ edge search
    task automatic find_edge(input real centre, input real side, output real found);
        real locked_at, unlocked_at, offset;
        bit  locked;
        locked_at = 0.0;
        unlocked_at = -1.0;
        offset = FIRST_OFFSET;
        for (int k = 0; unlocked_at < 0.0; k++) begin
            if (k == OUT_STEPS)
                $fatal(1, "ilft_tb: still locked %.3f GHz from the centre", locked_at / 1e9);
            probe(centre + side * offset, locked);
            if (locked) locked_at = offset;
            else unlocked_at = offset;
            offset = 2.0 * offset;
        end
        while (unlocked_at - locked_at > RESOLUTION) begin
            offset = 0.5 * (locked_at + unlocked_at);
            probe(centre + side * offset, locked);
            if (locked) locked_at = offset;
            else unlocked_at = offset;
        end
        found = centre + side * 0.5 * (locked_at + unlocked_at);
    endtask

    task automatic edges(output real low, output real high, output real centre);
        bit locked;
        restart(0.0);
        centre = f_centre;
        probe(centre, locked);
        if (!locked)
            $fatal(1, "ilft_tb: not locked at the centre, %.4f GHz, with %g dBm", centre / 1e9, pin_dbm);
        find_edge(centre, -1.0, low);
        find_edge(centre, 1.0, high);
    endtask

    // ------------------------------------------------------------ lock time
    // A free-running oscillator can be caught at any phase. theta starts a
    // quarter cycle from its locked value, on the side of zero phase, so that
    // it never has to pass the unstable point on the way.
    real trace [0:LOCK_COUNT];

    task automatic lock_time(input real fraction, output real time_s, output real final_theta);
        real phase0, far, near;
        int  last;
        f_lo = (f_centre + fraction * half_width) / 3.0;
        phase0 = $asin(-fraction);
        timing(1.0 / (TWO_PI * half_width * LOCK_STEPS), 1, LOCK_COUNT, "lock time run");
        restart(phase0 + (phase0 > 0.0 ? -90.0 : 90.0) * DEGREE);
        trace[0] = theta_reset;
        for (int k = 1; k <= LOCK_COUNT; k++) begin
            advance(1, 0);
            trace[k] = theta;
        end
        final_theta = trace[LOCK_COUNT];
        if ($abs(final_theta - trace[LOCK_COUNT * 3 / 4]) > 0.1 * DEGREE)
            $fatal(1, "ilft_tb: not settled at %g of the half-width", fraction);

        // last step outside the band, then the crossing between it and the next
        last = -1;
        for (int k = 0; k <= LOCK_COUNT; k++)
            if ($abs(trace[k] - final_theta) > SETTLED * DEGREE) last = k;
        if (last < 0) begin
            time_s = 0.0;
        end else begin
            far = $abs(trace[last] - final_theta);
            near = $abs(trace[last + 1] - final_theta);
            time_s = (last + (far - SETTLED * DEGREE) / (far - near)) * step;
        end
    endtask

    // ------------------------------------------------------------ ripple
    task automatic ripple_peak(input real hz, input real amp_v, input real phase0,
                               output real peak_deg);
        real period, tau;
        int  per_clock, settle_count, window_count;
        period = 1.0 / hz;
        tau = 1.0 / (TWO_PI * half_width * $cos(phase0));
        per_clock = $rtoi($ceil(period / RIPPLE_TICKS * TWO_PI * half_width / RIPPLE_PHASE));
        if (per_clock < 1) per_clock = 1;
        settle_count = $rtoi($ceil(RIPPLE_SETTLE * tau / period * RIPPLE_TICKS));
        window_count = $rtoi($ceil(RIPPLE_WINDOW / period));
        if (window_count < 2) window_count = 2;
        window_count = window_count * RIPPLE_TICKS;
        timing(period / RIPPLE_TICKS / per_clock, per_clock, settle_count + window_count,
               $sformatf("ripple run at %g MHz", hz / 1e6));

        ripple_hz = hz;
        ripple_amp = amp_v;
        restart(phase0);
        advance(settle_count, 0);
        low_theta = theta;
        high_theta = theta;
        advance(window_count, 1);
        ripple_amp = 0.0;
        vcore = ripple_mid;
        if (high_theta - low_theta > 180.0 * DEGREE)
            $fatal(1, "ilft_tb: theta slips with %g mV at %g MHz", amp_v * 1e3, hz / 1e6);
        peak_deg = 0.5 * (high_theta - low_theta) / DEGREE;
    endtask

    // ------------------------------------------------------------ modes
    int  ripple_mhz [0:8] = '{1, 2, 5, 10, 20, 50, 100, 200, 500};
    real fractions  [0:8] = '{-0.9, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 0.9};

    initial begin
        string mode, name;
        real   code, value, low, high, centre, ripple_mv, f_out_ghz, phase0;

        wait (ready);
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "ilft_tb: no +mode");
        real_arg("code", 1, 0.0, code);
        if (code != $floor(code) || code < 0.0 || code > 3.0)
            $fatal(1, "ilft_tb: +code=%g is not a band code 0 to 3", code);
        band = $rtoi(code);
        real_arg("pin", 0, 0.0, pin_dbm);
        real_arg("vcore", 0, dut.vcore0, vcore);
        ripple_mid = vcore;

        if (mode == "edges") begin
            edges(low, high, centre);
            figure("model_low_ghz", low / 1e9);
            figure("model_high_ghz", high / 1e9);
            figure("model_centre_ghz", centre / 1e9);
            figure("model_half_ghz", half_width / 1e9);
            figure("model_i3_ma", i3 * 1e3);
            figure("edge_probes", probes);

        end else if (mode == "sensitivity") begin
            for (int power = -12; power <= 3; power++) begin
                pin_dbm = power;
                edges(low, high, centre);
                figure($sformatf("low_%s%0d_ghz", tag(power), power < 0 ? -power : power), low / 1e9);
                figure($sformatf("high_%s%0d_ghz", tag(power), power < 0 ? -power : power), high / 1e9);
            end
            figure("edge_probes", probes);

        // a positive fraction puts 3 f_lo above the centre
        end else if (mode == "locktime") begin
            restart(0.0);
            figure("model_centre_ghz", f_centre / 1e9);
            figure("model_half_ghz", half_width / 1e9);
            foreach (fractions[k]) begin
                lock_time(fractions[k], value, phase0);
                name = $sformatf("%s%03d", tag(fractions[k]), $rtoi($abs(fractions[k]) * 100.0 + 0.5));
                figure({"locktime_", name, "_ns"}, value * 1e9);
                figure({"phase_", name, "_deg"}, phase0 / DEGREE);
            end

        end else if (mode == "ripple") begin
            real_arg("ripple_mv", 1, 0.0, ripple_mv);
            real_arg("f_out_ghz", 0, 77.0, f_out_ghz);
            if (ripple_mv <= 0.0) $fatal(1, "ilft_tb: +ripple_mv=%g must be positive", ripple_mv);
            f_lo = f_out_ghz * 1e9 / 3.0;
            restart(0.0);
            value = (f_centre - 3.0 * f_lo) / half_width;
            if ($abs(value) >= 1.0)
                $fatal(1, "ilft_tb: %g GHz lies outside the lock range, %.4f to %.4f GHz",
                       f_out_ghz, (f_centre - half_width) / 1e9, (f_centre + half_width) / 1e9);
            phase0 = $asin(value);
            figure("model_centre_ghz", f_centre / 1e9);
            figure("model_half_ghz", half_width / 1e9);
            figure("model_phase0_deg", phase0 / DEGREE);
            foreach (ripple_mhz[k]) begin
                ripple_peak(ripple_mhz[k] * 1e6, ripple_mv * 1e-3, phase0, value);
                figure($sformatf("phase_pk_%0dmhz_deg", ripple_mhz[k]), value);
            end

        end else begin
            $fatal(1, "ilft_tb: unknown +mode=%s, expected edges, sensitivity, locktime or ripple", mode);
        end
        $finish;
    end

endmodule
