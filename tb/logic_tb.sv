// Duftank logic bench
`timescale 1ns/1fs

module duftank_logic_tb;

    localparam realtime REF_PERIOD = 31.25;
    localparam realtime WINDOW     = 16 * REF_PERIOD;
    localparam int      LOAD_DELAY = 3;
    localparam int      FRAME_BITS = 9;
    localparam int      IDLE_BITS  = 30;
    localparam int      START_WAIT = 60;
    localparam real     IBIAS_ON_A = 100.0e-6;
    localparam realtime TIME_LIMIT = 400_000.0;

    // Macro pins
    logic en;
    logic test;
    logic band0 = 1'b0;
    logic band1 = 1'b0;
    real  vtune = 0.9;
    real  ibias = 0.0;
    logic ref_clk = 1'b0;

    logic run;
    logic ref_gated;
    logic model_clk_div;
    logic flag;
    real  frequency_hz;
    real  amplitude_v;
    logic sout;

    // Ideal clock for the counter alone, low while idle
    logic    ideal_clk     = 1'b0;
    bit      ideal_running = 1'b0;
    realtime ideal_half    = 3.0;
    logic    clk_div;

    duftank_model model (
        .en           (en),
        .test         (test),
        .band0        (band0),
        .band1        (band1),
        .vtune        (vtune),
        .ibias        (ibias),
        .ref_clk      (ref_clk),
        .run          (run),
        .ref_gated    (ref_gated),
        .clk_div      (model_clk_div),
        .flag         (flag),
        .frequency_hz (frequency_hz),
        .amplitude_v  (amplitude_v)
    );

    // Counter wired as in the macro
    // The ideal clock is ORed into clk_div only for the cases at the counter's clock
    // limits, which the model's band cannot reach; it idles low for every other case.
    assign clk_div = model_clk_div | ideal_clk;

    duftank_counter counter (
        .ref_clk (ref_gated),
        .clk_div (clk_div),
        .rst_n   (run),
        .flag    (flag),
        .sout    (sout)
    );

    // Reference clock, 32 MHz
    initial begin
        #4.1;
        forever #(REF_PERIOD / 2) ref_clk = ~ref_clk;
    end

    // Ideal clock
    initial forever begin
        if (ideal_running) begin
            #(ideal_half) ideal_clk = ~ideal_clk;
        end else begin
            ideal_clk = 1'b0;
            @(ideal_running);
        end
    end

    // Record clk_div edges since the last release
    realtime div_edges[$];

    always @(posedge clk_div) div_edges.push_back($realtime);

    // Watch sout from the first reset on
    // The sampler is offset from the reference edges so that it never samples in the
    // time step of a reset or a shift, before the flops have updated.
    bit reset_seen     = 1'b0;
    int reset_unknowns = 0;
    int reset_samples  = 0;
    int reset_highs    = 0;

    always @(run)
        if (run === 1'b0) reset_seen = 1'b1;

    always @(sout)
        if (reset_seen && $isunknown(sout)) reset_unknowns++;

    initial begin
        #0.23;
        forever begin
            if (reset_seen) begin
                reset_samples++;
                if ($isunknown(sout)) reset_unknowns++;
                if (run === 1'b0 && sout !== 1'b0) reset_highs++;
            end
            #0.5;
        end
    end

    // Stop a bench that hangs
    initial begin
        #(TIME_LIMIT);
        $display("error: simulation passed its limit of %0.0f ns", TIME_LIMIT);
        $fatal(1, "time limit");
    end

    int cases_run = 0;
    int failures  = 0;

    task automatic report(string name, bit ok, string detail);
        cases_run++;
        if (!ok) failures++;
        $display("case %s: %s, %s", name, ok ? "pass" : "fail", detail);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Frame as received on sout
    bit      frame_ok;
    int      frame_count;
    int      frame_flag;
    realtime frame_start;
    realtime release_time;
    string   frame_error;

    // Power down, which also resets the counter
    task automatic power_down(realtime hold);
        en = 1'b0;
        #(hold);
    endtask

    task automatic release_run();
        div_edges.delete();
        en           = 1'b1;
        test         = 1'b1;
        release_time = $realtime;
    endtask

    // Wait for the start bit, at most START_WAIT reference periods
    task automatic wait_for_start(output bit seen);
        realtime deadline;

        deadline = $realtime + START_WAIT * REF_PERIOD;
        while (sout !== 1'b1 && $realtime < deadline)
            @(posedge sout or posedge ref_clk);
        seen = sout === 1'b1;
    endtask

    // Decode one frame from sout alone, sampling each bit in its middle
    task automatic receive_frame();
        bit   seen;
        logic level;
        int   value;

        frame_error = "";
        wait_for_start(seen);
        frame_start = $realtime;
        if (!seen) begin
            frame_error = "no start bit";
        end else begin
            #(REF_PERIOD / 2);
            if (sout !== 1'b1) frame_error = "start bit shorter than half a bit";
        end

        value = 0;
        for (int k = 1; k <= FRAME_BITS && frame_error == ""; k++) begin
            #(REF_PERIOD);
            level = sout;
            if ($isunknown(level)) frame_error = $sformatf("bit %0d unknown", k);
            value = (value << 1) | int'(level);
        end
        frame_count = value >> 1;
        frame_flag  = value & 1;

        for (int k = 0; k < IDLE_BITS && frame_error == ""; k++) begin
            #(REF_PERIOD);
            if (sout !== 1'b0) frame_error = $sformatf("line not idle %0d bits after the frame", k + 1);
        end
        frame_ok = frame_error == "";
    endtask

    // Count clk_div rising edges inside the counting window
    // The window is placed from the start bit, which follows its close by LOAD_DELAY periods.
    function automatic int window_edges();
        realtime close_time;
        realtime open_time;
        int      edges;

        close_time = frame_start - LOAD_DELAY * REF_PERIOD;
        open_time  = close_time - WINDOW;
        edges      = 0;
        foreach (div_edges[k])
            if (div_edges[k] > open_time && div_edges[k] <= close_time) edges++;
        return edges;
    endfunction

    // Check a frame against the model's carrier over a whole window
    task automatic check_whole(string name, int flag_expected);
        real expected;

        expected = frequency_hz * WINDOW * 1.0e-9 / 16.0;
        if (!frame_ok)
            report(name, 1'b0, frame_error);
        else
            report(name, magnitude(frame_count - expected) <= 1.0 && frame_flag == flag_expected,
                   $sformatf("count %0d (model %.2f), flag %0d (expected %0d)",
                             frame_count, expected, frame_flag, flag_expected));
    endtask

    // Check a frame whose carrier runs for part of the window
    // The reset and window synchronisers of the clk_div domain take up to two edges
    // at either end, so the count may fall up to three short of the edges seen.
    task automatic check_partial(string name, int flag_expected);
        int  edges;
        real full;

        edges = window_edges();
        full  = frequency_hz * WINDOW * 1.0e-9 / 16.0;
        if (!frame_ok)
            report(name, 1'b0, frame_error);
        else if (edges < 4 || edges > full - 4.0)
            report(name, 1'b0, $sformatf("carrier not partial in the window: %0d edges of %.1f", edges, full));
        else
            report(name, frame_count >= edges - 3 && frame_count <= edges + 1 && frame_flag == flag_expected,
                   $sformatf("count %0d (edges in the window %0d), flag %0d (expected %0d)",
                             frame_count, edges, frame_flag, flag_expected));
    endtask

    // Band at one code and tuning voltage
    task automatic band_case(int code, real tune);
        string name;

        name = $sformatf("band code %0d at %.2f V", code, tune);
        power_down(100.0);
        {band1, band0} = 2'(code);
        vtune          = tune;
        ibias          = IBIAS_ON_A;
        release_run();
        receive_frame();
        check_whole(name, 1);
    endtask

    // Bias off, so clk_div stays low and the amplitude stays under the trip
    task automatic no_carrier_case();
        string name;

        name = "clk_div held low, bias off";
        power_down(120.4);
        ibias = 0.0;
        release_run();
        receive_frame();
        if (!frame_ok)
            report(name, 1'b0, frame_error);
        else if (div_edges.size() != 0)
            report(name, 1'b0, $sformatf("clk_div toggled %0d times", div_edges.size()));
        else
            report(name, frame_count == 0 && frame_flag == 0,
                   $sformatf("count %0d, flag %0d (expected 0 and 0)", frame_count, frame_flag));
    endtask

    // Counter alone at a clock limit, from the ideal clock with the bias off
    task automatic clock_limit_case(real mhz);
        string name;
        real   expected;

        name = $sformatf("counter alone at %.0f MHz clk_div", mhz);
        power_down(91.7);
        ibias         = 0.0;
        ideal_half    = 1.0e3 / (2.0 * mhz);
        ideal_running = 1'b1;
        release_run();
        receive_frame();
        ideal_running = 1'b0;

        expected = mhz * 1.0e-3 * WINDOW;
        if (!frame_ok)
            report(name, 1'b0, frame_error);
        else
            report(name, magnitude(frame_count - expected) <= 1.0 && frame_flag == 0,
                   $sformatf("count %0d (expected %.2f), flag %0d (expected 0)",
                             frame_count, expected, frame_flag));
    endtask

    // Carrier started about half way through the window; its amplitude is over the trip by the load
    task automatic late_carrier_case();
        power_down(77.7);
        {band1, band0} = 2'd1;
        vtune          = 0.9;
        ibias          = 0.0;
        release_run();
        fork
            #(26.3 * REF_PERIOD) ibias = IBIAS_ON_A;
            receive_frame();
        join
        check_partial("carrier starting in the window, flag over the trip", 1);
    endtask

    // Carrier stopped about half way through the window; its amplitude is zero at the load, but
    // the flag that it set while running holds until a power-down
    task automatic stopped_carrier_case();
        power_down(133.3);
        {band1, band0} = 2'd2;
        vtune          = 0.9;
        ibias          = IBIAS_ON_A;
        release_run();
        fork
            #(26.3 * REF_PERIOD) ibias = 0.0;
            receive_frame();
        join
        check_partial("carrier stopping in the window, flag held", 1);
    endtask

    // Carrier over the trip with test low, where the detector must not decide
    task automatic test_low_case();
        string name;

        name = "flag low while test is low, then set in test mode";
        power_down(110.6);
        {band1, band0} = 2'd1;
        vtune          = 0.9;
        ibias          = IBIAS_ON_A;
        test           = 1'b0;
        en             = 1'b1;
        #(20.3 * REF_PERIOD);
        if (amplitude_v <= model.FLAG_TRIP_V) begin
            report(name, 1'b0, $sformatf("amplitude %.3f V not over the trip", amplitude_v));
        end else if (flag !== 1'b0) begin
            report(name, 1'b0, $sformatf("flag %b after 20 reference periods with test low", flag));
        end else begin
            release_run();
            receive_frame();
            check_whole(name, 1);
        end
    endtask

    // Drop run, hold it low and raise it again; the next frame must be whole
    // in_frame drops it in the count bits, else in the window. by_enable drops en
    // (power-down, so the carrier restarts), else test (the carrier keeps running).
    task automatic reentry_case(string name, bit in_frame, bit by_enable);
        bit    seen;
        int    highs_before;
        string error;

        power_down(140.2);
        {band1, band0} = 2'd1;
        vtune          = 1.25;
        ibias          = IBIAS_ON_A;
        release_run();
        error = "";

        if (in_frame) begin
            wait_for_start(seen);
            if (!seen) error = "no first frame";
            else       #(4.3 * REF_PERIOD);
        end else begin
            #(26.3 * REF_PERIOD);
        end

        if (error == "") begin
            highs_before = reset_highs;
            if (by_enable) en = 1'b0;
            else           test = 1'b0;
            #0.1;
            if (sout !== 1'b0) error = "sout not low at once when run drops";
            #97.2;
            if (reset_highs != highs_before) error = "sout high while run is low";
        end

        if (error == "") begin
            release_run();
            receive_frame();
            check_whole(name, 1);
        end else begin
            report(name, 1'b0, error);
        end
    endtask

    // Power-up with every register unknown, then reset and a first frame
    task automatic power_up_case();
        string name;

        name = "power-up from an unknown state";
        ibias = IBIAS_ON_A;
        #20.3;
        if (!$isunknown(sout)) begin
            report(name, 1'b0, "sout known before the first reset, so the start was not unknown");
            return;
        end

        test = 1'b0;
        #0.1;
        if (sout !== 1'b0) begin
            report(name, 1'b0, "sout not low at once when reset is asserted");
            return;
        end
        en = 1'b1;
        #150.2;

        release_run();
        receive_frame();
        check_whole(name, 1);
    endtask

    real tune_points[5] = '{0.2, 0.55, 0.9, 1.25, 1.6};

    initial begin
        $display("logic bench: power-up with en and test unknown");
        power_up_case();

        $display("logic bench: band at every code");
        for (int code = 0; code < 4; code++)
            foreach (tune_points[k]) band_case(code, tune_points[k]);

        $display("logic bench: carrier absent, partial and at the clock limits");
        no_carrier_case();
        clock_limit_case(65.0);
        clock_limit_case(170.0);
        late_carrier_case();
        stopped_carrier_case();

        $display("logic bench: detector with test low");
        test_low_case();

        $display("logic bench: run dropped and raised again");
        reentry_case("run dropped by test in mid-frame", 1'b1, 1'b0);
        reentry_case("run dropped by en in mid-frame", 1'b1, 1'b1);
        reentry_case("run dropped by test in the window", 1'b0, 1'b0);

        // Finish in reset so that the low level during reset is watched once more
        power_down(250.0);
        report("sout known after reset and low during it", reset_unknowns == 0 && reset_highs == 0,
               $sformatf("%0d unknown and %0d high samples of %0d", reset_unknowns, reset_highs, reset_samples));

        if (!reset_seen || reset_samples == 0) begin
            $display("error: sout was never watched after a reset");
            $fatal(1, "no reset seen");
        end
        if (cases_run == 0) begin
            $display("error: no case ran");
            $fatal(1, "no case ran");
        end
        $display("cases run: %0d", cases_run);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
