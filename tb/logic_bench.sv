// Phase generator testbench with the stage model

`timescale 1ps / 1ps

module logic_bench;

    localparam int  TICK = 6250;
    localparam int  HALF = TICK / 2;
    localparam int  PERIODS = 400;
    localparam int  MESSAGES = 20;
    localparam real PI = 3.141592653589793;
    localparam real AMPLITUDE = 0.95;
    localparam real FREQUENCY = 350e3;
    localparam real VREF = 1.0;
    localparam real THRESHOLD = 0.25;
    localparam real MARGIN = 0.05;
    localparam real TOLERANCE = 0.02;
    localparam int  LEAST_CODES = 10;

    // Phase indices
    localparam int PSA = 0, PSAP = 1, DAC_P = 2, DAC_Z = 3, DAC_N = 4;
    localparam int PD = 5, FB = 6, PH_S = 7, PH = 8, STROBE = 9, COUNT = 10;

    string names [COUNT] = '{"psa", "psap", "dac_p", "dac_z", "dac_n",
                             "pd", "fb", "ph_s", "ph", "strobe"};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp_p;
    logic       comp_n;
    logic       psa, psap, dac_p, dac_z, dac_n, pd, fb, ph_s, ph, strobe;
    logic [1:0] code;

    real  vin = 0.0;
    real  vout;
    logic model_p;
    logic model_n;

    // Comparator inputs, from the model or forced by the window cases
    logic forcing = 1'b0;
    logic forced_p = 1'b0;
    logic forced_n = 1'b0;

    assign comp_p = forcing ? forced_p : model_p;
    assign comp_n = forcing ? forced_n : model_n;

    phase_gen dut (
        .clk, .rst_n, .comp_p, .comp_n,
        .psa, .psap, .dac_p, .dac_z, .dac_n, .pd, .fb, .ph_s, .ph, .strobe, .code
    );

    smdac_model stage (
        .psa, .psap, .pd, .fb, .ph_s, .ph, .strobe, .dac_p, .dac_z, .dac_n,
        .vin, .comp_p(model_p), .comp_n(model_n), .vout
    );

    logic [COUNT-1:0] phases;
    assign phases[PSA] = psa;
    assign phases[PSAP] = psap;
    assign phases[DAC_P] = dac_p;
    assign phases[DAC_Z] = dac_z;
    assign phases[DAC_N] = dac_n;
    assign phases[PD] = pd;
    assign phases[FB] = fb;
    assign phases[PH_S] = ph_s;
    assign phases[PH] = ph;
    assign phases[STROBE] = strobe;

    // Failure log
    int failures = 0;

    function automatic void fail(string message);
        failures++;
        if (failures <= MESSAGES)
            $display("logic: FAIL at %0.3f ns: %s", $realtime / 1000.0, message);
        if (failures == MESSAGES)
            $display("logic: further failures are counted only");
    endfunction

    // Clock and input
    always #HALF clk = ~clk;

    always #50 vin = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1e-12);

    // Own tick count
    // The first rising edge after reset starts tick 0. tick is -1 until then.
    int   tick = -1;
    int   period = -1;
    event tick_started;

    always @(posedge clk) begin
        if (rst_n) begin
            tick = (tick + 1) % 16;
            if (tick == 0)
                period++;
            ->tick_started;
        end
    end

    // Judge nothing before the power-up reset is asserted
    logic started = 1'b0;

    always @(negedge rst_n) begin
        tick = -1;
        started = 1'b1;
    end

    task automatic wait_tick(int wanted_period, int wanted_tick);
        do @(tick_started); while (period != wanted_period || tick != wanted_tick);
    endtask

    // Decision pairs {comp_p, comp_n}
    function automatic logic [1:0] code_of(logic [1:0] pair);
        return pair == 2'b10 ? 2'b10 : pair == 2'b01 ? 2'b00 : 2'b01;
    endfunction

    function automatic string pair_text(logic [1:0] pair);
        return $sformatf("(%b,%b)", pair[1], pair[0]);
    endfunction

    // Window case, set by the sequence
    logic       window_active = 1'b0;
    logic [1:0] window_old;
    logic [1:0] window_new;
    int         window_offset;

    // Pair captured in tick 15 and the pair behind this period's code
    logic [1:0] captured = 2'b00;
    logic [1:0] alternative = 2'b00;
    logic       captured_valid = 1'b0;
    logic       captured_forced = 1'b0;
    logic       captured_either = 1'b0;
    logic [1:0] period_pair = 2'b00;
    logic       period_forced = 1'b0;
    logic       period_either = 1'b0;

    // Input at the sampling instant and the held output
    real  sampled = 0.0;
    logic sampled_valid = 1'b0;
    real  held = 0.0;
    logic held_valid = 1'b0;
    real  period_held = 0.0;
    logic period_held_valid = 1'b0;
    int   codes_seen [3] = '{0, 0, 0};
    real  held_error = 0.0;
    real  residue_error = 0.0;

    always @(negedge psap) begin
        if (rst_n) begin
            sampled = vin;
            sampled_valid = 1'b1;
        end
    end

    // Capture the expected pair
    // A change exactly on the capture edge may give either decision, but the code and the
    // DAC selects must then follow the same one.
    always @(negedge clk) begin
        if (rst_n && tick == 15) begin
            captured_either = 1'b0;
            if (window_active) begin
                captured_forced = 1'b1;
                captured = window_offset < 0 ? window_new : window_old;
                alternative = window_new;
                captured_either = window_offset == 0;
                window_active = 1'b0;
            end else begin
                captured_forced = forcing;
                captured = {comp_p, comp_n};
            end
            captured_valid = 1'b1;
            if (!captured_forced && sampled_valid)
                check_decision();
            sampled_valid = 1'b0;
        end
    end

    always @(negedge rst_n) begin
        captured_valid = 1'b0;
        sampled_valid = 1'b0;
        held_valid = 1'b0;
    end

    // Move the pair to the period at tick 0
    // Before the first strobe after reset the code is that of D = 0.
    always @(tick_started) begin
        if (tick == 0) begin
            period_pair = captured_valid ? captured : 2'b00;
            period_forced = captured_valid && captured_forced;
            period_either = captured_valid && captured_either;
            period_held = held;
            period_held_valid = held_valid;
            held_valid = 1'b0;
            captured_valid = 1'b0;
        end
    end

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Judge the decision on the sampled input
    function automatic void check_decision();
        logic [1:0] ideal;
        logic       clear;
        clear = 1'b1;
        if (sampled > THRESHOLD + MARGIN)
            ideal = 2'b10;
        else if (sampled < -THRESHOLD - MARGIN)
            ideal = 2'b01;
        else if (sampled < THRESHOLD - MARGIN && sampled > -THRESHOLD + MARGIN)
            ideal = 2'b00;
        else
            clear = 1'b0;
        if (clear && captured != ideal)
            fail($sformatf("comparators give %s for a sampled input of %0.4f V", pair_text(captured), sampled));
        codes_seen[code_of(captured)]++;
    endfunction

    // Expected phases
    function automatic logic [COUNT-1:0] expected(int t, logic second_half, logic [1:0] dac_code);
        logic [COUNT-1:0] want;
        logic dac;
        want = '0;
        if (t < 0)
            return want;
        dac = t <= 5 || (t == 6 && !second_half);
        want[PSA] = t <= 5;
        want[PSAP] = t <= 4;
        want[DAC_P] = dac && dac_code == 2'b10;
        want[DAC_Z] = dac && dac_code == 2'b01;
        want[DAC_N] = dac && dac_code == 2'b00;
        want[PD] = t == 7;
        want[FB] = t >= 7 && t <= 14;
        want[PH_S] = (t == 8 && second_half) || (t >= 9 && t <= 13) || (t == 14 && !second_half);
        want[PH] = t >= 9 && t <= 14;
        want[STROBE] = t == 15;
        return want;
    endfunction

    // Check one point in each half tick
    logic [2:0] psa_select;
    logic       psa_started = 1'b0;

    always @(clk) begin
        #1000;
        if (started)
            check_point();
    end

    task automatic check_point();
        logic [COUNT-1:0] want;
        logic [1:0]       want_code;
        logic [2:0]       selects;
        logic             second_half;
        int               t;

        t = rst_n ? tick : -1;
        second_half = !clk;

        // Resolve a decision taken on the capture edge
        if (t == 0 && !second_half && period_either) begin
            if (code == code_of(alternative))
                period_pair = alternative;
            period_either = 1'b0;
        end

        // Phase schedule and code
        want_code = t < 0 ? 2'b01 : code_of(period_pair);
        want = expected(t, second_half, want_code);
        for (int i = 0; i < COUNT; i++)
            if (phases[i] !== want[i])
                fail($sformatf("%s is %b in tick %0d, %s half, expected %b",
                               names[i], phases[i], t, second_half ? "second" : "first", want[i]));
        if (code !== want_code)
            fail($sformatf("code is %b in tick %0d, expected %b from the pair %s",
                           code, t, want_code, pair_text(period_pair)));

        // One DAC select through each psa, agreeing with the code
        selects = {dac_p, dac_z, dac_n};
        if (psa) begin
            if ($countones(selects) != 1)
                fail($sformatf("DAC selects are %b during psa", selects));
            else if (!psa_started)
                psa_select = selects;
            else if (selects != psa_select)
                fail($sformatf("DAC selects change from %b to %b during psa", psa_select, selects));
            psa_started = 1'b1;
        end else begin
            psa_started = 1'b0;
        end
        if ((dac_p && code != 2'b10) || (dac_z && code != 2'b01) || (dac_n && code != 2'b00))
            fail($sformatf("DAC selects %b with code %b", selects, code));

        // Held output and residue
        if (t == 14 && second_half) begin
            held = vout;
            held_valid = 1'b1;
            if (sampled_valid && magnitude(held - sampled) > held_error)
                held_error = magnitude(held - sampled);
            if (sampled_valid && magnitude(held - sampled) > TOLERANCE)
                fail($sformatf("held output %0.4f V for a sampled input of %0.4f V", held, sampled));
        end
        if (t == 5 && second_half && period_held_valid && !period_forced) begin
            real residue;
            residue = 2.0 * period_held - VREF * (code == 2'b10 ? 1.0 : code == 2'b00 ? -1.0 : 0.0);
            if (magnitude(vout - residue) > residue_error)
                residue_error = magnitude(vout - residue);
            if (magnitude(vout - residue) > TOLERANCE)
                fail($sformatf("residue %0.4f V for a held value of %0.4f V and code %b, expected %0.4f V",
                               vout, period_held, code, residue));
        end
    endtask

    // Pairs that must never be high together, and their least gap
    logic [COUNT-1:0] exclusive [COUNT];
    realtime          rose [COUNT];
    realtime          fell [COUNT];
    logic [COUNT-1:0] previous = '0;

    initial begin
        for (int i = 0; i < COUNT; i++) begin
            exclusive[i] = '0;
            rose[i] = -1.0e9;
            fell[i] = -1.0e9;
        end
        foreach (names[i]) begin
            if (i == PSA || i == PSAP) begin
                exclusive[i][PH] = 1'b1;
                exclusive[i][PH_S] = 1'b1;
                exclusive[i][PD] = 1'b1;
            end
        end
        exclusive[PD][PH] = 1'b1;
        exclusive[PD][PH_S] = 1'b1;
        exclusive[FB][DAC_P] = 1'b1;
        exclusive[FB][DAC_Z] = 1'b1;
        exclusive[FB][DAC_N] = 1'b1;
        for (int i = 0; i < COUNT; i++)
            for (int j = 0; j < COUNT; j++)
                if (exclusive[i][j])
                    exclusive[j][i] = 1'b1;
    end

    // Non-overlap and order on every edge
    // The least gap is half a tick, the designed gap at ph_s, the DAC release and fb.
    always @(phases) begin
        realtime now;
        now = $realtime;
        if (!started)
            previous = phases;
        for (int i = 0; i < COUNT; i++) begin
            if (phases[i] && !previous[i])
                rose[i] = now;
            if (!phases[i] && previous[i])
                fell[i] = now;
        end
        for (int i = 0; i < COUNT; i++) begin
            if (phases[i] && !previous[i]) begin
                for (int j = 0; j < COUNT; j++) begin
                    if (!exclusive[i][j])
                        continue;
                    if (phases[j])
                        fail($sformatf("%s rises while %s is high", names[i], names[j]));
                    else if (now - fell[j] < HALF)
                        fail($sformatf("%s rises %0.3f ns after %s falls", names[i], (now - fell[j]) / 1000.0, names[j]));
                end
            end
        end

        // psap opens before psa, ph_s joins before ph
        if (rst_n) begin
            if (!psa && previous[PSA] && (psap || now - fell[PSAP] < HALF))
                fail("psa falls less than half a tick after psap");
            if (ph && !previous[PH] && (!ph_s || now - rose[PH_S] < HALF))
                fail("ph rises less than half a tick after ph_s");
        end
        previous = phases;
    end

    // Window cases
    // Each case forces the comparator inputs from the strobe on and moves them once, around
    // the capture edge in tick 15 or the rising edge that starts tick 0.
    localparam int TRANSITIONS = 8;
    localparam int CAPTURE_OFFSETS = 7;
    localparam int START_OFFSETS = 3;
    localparam int WINDOW_CASES = TRANSITIONS * (CAPTURE_OFFSETS + START_OFFSETS);

    logic [1:0] from_pair [TRANSITIONS] = '{2'b10, 2'b01, 2'b00, 2'b10, 2'b00, 2'b01, 2'b11, 2'b10};
    logic [1:0] to_pair [TRANSITIONS]   = '{2'b01, 2'b10, 2'b10, 2'b00, 2'b01, 2'b00, 2'b01, 2'b11};
    int capture_offsets [CAPTURE_OFFSETS] = '{-1000, -100, -1, 0, 1, 100, 1000};
    int start_offsets [START_OFFSETS] = '{-100, 0, 100};

    task automatic window_case(int index);
        logic [1:0] old_pair;
        logic [1:0] new_pair;
        int         offset;
        bit         at_capture;

        old_pair = from_pair[index % TRANSITIONS];
        new_pair = to_pair[index % TRANSITIONS];
        at_capture = index / TRANSITIONS < CAPTURE_OFFSETS;
        offset = at_capture ? capture_offsets[index / TRANSITIONS]
                            : start_offsets[index / TRANSITIONS - CAPTURE_OFFSETS];

        do @(tick_started); while (tick != 15);
        forcing = 1'b1;
        {forced_p, forced_n} = old_pair;
        if (at_capture) begin
            window_old = old_pair;
            window_new = new_pair;
            window_offset = offset;
            window_active = 1'b1;
            #(HALF + offset);
        end else begin
            #(TICK + offset);
        end
        {forced_p, forced_n} = new_pair;
        do @(tick_started); while (tick != 1);
        forcing = 1'b0;
    endtask

    // Reset pulse from a point in a tick
    task automatic reset_pulse(int wanted_period, int wanted_tick, int delay, int width, string where);
        wait_tick(wanted_period, wanted_tick);
        #delay;
        $display("logic: reset asserted %s", where);
        rst_n = 1'b0;
        #width;
        rst_n = 1'b1;
    endtask

    // Test sequence
    initial begin
        $display("logic: %0d sample periods, %0d window cases, sine of %0.2f V at %0.0f kHz",
                 PERIODS, WINDOW_CASES, AMPLITUDE, FREQUENCY / 1e3);
        // Assert reset by an edge, as the flops' asynchronous clear needs one
        #1;
        rst_n = 1'b0;
        #20300;
        rst_n = 1'b1;
        $display("logic: reset released");

        wait_tick(100, 0);
        $display("logic: window cases from sample period 100");
        for (int k = 0; k < WINDOW_CASES; k++)
            window_case(k);

        reset_pulse(200, 10, 1500, 2 * TICK, "in ph, two ticks long");
        reset_pulse(230, 15, 1500, 5000, "between the strobe and the capture");
        reset_pulse(260, 3, 2000, 1000, "in psa, 1 ns long");
        reset_pulse(290, 8, HALF + 1500, 3000, "after ph_s joins");

        wait_tick(PERIODS, 0);
        $display("logic: codes seen 00 %0d, 01 %0d, 10 %0d", codes_seen[0], codes_seen[1], codes_seen[2]);
        $display("logic: largest held error %0.2f mV, residue error %0.2f mV", held_error * 1e3, residue_error * 1e3);
        for (int i = 0; i < 3; i++)
            if (codes_seen[i] < LEAST_CODES)
                fail($sformatf("code %0d seen %0d times from the model", i, codes_seen[i]));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
