// Duftank counter testbench
`timescale 1ns/1ps

module duftank_counter_tb;

    localparam realtime REF_PERIOD = 31.25;
    localparam realtime WINDOW     = 16 * REF_PERIOD;
    localparam int      FRAME_BITS = 9;
    localparam int      IDLE_BITS  = 70;
    localparam int      START_WAIT = 60;

    logic ref_source = 1'b0;
    logic ref_clk;
    logic clk_div    = 1'b0;
    logic rst_n      = 1'b1;
    logic flag       = 1'b0;
    logic sout;

    realtime div_half_period = 3.276;
    bit      div_running     = 1'b0;

    int passed        = 0;
    int failed        = 0;
    int unknowns      = 0;
    int reset_highs   = 0;
    bit reset_applied = 1'b0;

    // Frame as received on sout
    bit      frame_ok;
    int      frame_count;
    int      frame_flag;
    realtime frame_start;
    string   frame_error;

    duftank_counter dut (
        .ref_clk (ref_clk),
        .clk_div (clk_div),
        .rst_n   (rst_n),
        .flag    (flag),
        .sout    (sout)
    );

    // Gate the reference with the test enable, as the chip does
    assign ref_clk = ref_source & rst_n;

    // Reference clock, 32 MHz
    initial begin
        #4.1;
        forever #(REF_PERIOD / 2) ref_source = ~ref_source;
    end

    // Divided clock, free phase
    initial forever begin
        if (div_running) begin
            #(div_half_period) clk_div = ~clk_div;
        end else begin
            clk_div = 1'b0;
            @(div_running);
        end
    end

    // Watch sout for unknowns from the first reset on
    always @(sout)
        if (reset_applied && $isunknown(sout)) unknowns++;

    initial forever begin
        #0.5;
        if (reset_applied && $isunknown(sout)) unknowns++;
        if (reset_applied && rst_n === 1'b0 && sout !== 1'b0) reset_highs++;
    end

    task automatic report(string name, bit ok, string detail);
        if (ok) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    task automatic set_divider(real mhz);
        if (mhz > 0.0) begin
            div_half_period = 1.0e3 / (2.0 * mhz);
            div_running     = 1'b1;
        end else begin
            div_running = 1'b0;
        end
    endtask

    // Hold reset, with the flag latch cleared as in power-down
    task automatic apply_reset(realtime hold);
        rst_n         = 1'b0;
        reset_applied = 1'b1;
        flag          = 1'b0;
        #(hold);
    endtask

    // Wait for the start bit, at most START_WAIT reference periods
    task automatic wait_for_start(output bit seen);
        realtime deadline;

        deadline = $realtime + START_WAIT * REF_PERIOD;
        while (sout !== 1'b1 && $realtime < deadline)
            @(posedge sout or posedge ref_source);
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

    // Release reset, then receive and check one frame
    task automatic run_frame(string name, real mhz, realtime div_delay, int flag_value, realtime flag_delay);
        realtime release_time;
        real     expected;
        real     below;
        real     above;
        bit      ok;

        set_divider(div_delay > 0.0 ? 0.0 : mhz);
        rst_n        = 1'b1;
        release_time = $realtime;

        fork
            if (flag_value != 0) begin
                #(flag_delay) flag = 1'b1;
            end
            if (div_delay > 0.0) begin
                #(div_delay) set_divider(mhz);
            end
            receive_frame();
        join

        // A late divider counts from its start to the window's close, three bits before
        // the start bit, less up to four edges of reset and window synchronisation
        expected = mhz * 1.0e-3 * WINDOW;
        below    = 1.0;
        above    = 1.0;
        if (mhz == 0.0) begin
            below = 0.0;
            above = 0.0;
        end
        if (div_delay > 0.0) begin
            expected = mhz * 1.0e-3 * (frame_start - 3 * REF_PERIOD - release_time - div_delay);
            below    = 5.0;
        end

        if (!frame_ok) begin
            report(name, 1'b0, frame_error);
        end else begin
            ok = frame_count >= expected - below && frame_count <= expected + above && frame_flag == flag_value;
            if (div_delay > 0.0 && frame_count >= mhz * 1.0e-3 * WINDOW - 1.0) ok = 1'b0;
            report(name, ok, $sformatf("count %0d (expected %.2f, -%.0f/+%.0f), flag %0d (expected %0d)",
                                       frame_count, expected, below, above, frame_flag, flag_value));
        end
    endtask

    task automatic run_reentry(string name, real mhz);
        real   expected;
        bit    seen;
        string error;

        set_divider(mhz);
        rst_n = 1'b1;
        flag  = 1'b1;
        error = "";

        // Drop reset in the middle of the count bits
        wait_for_start(seen);
        if (!seen) begin
            error = "no first frame";
        end else begin
            #(4.3 * REF_PERIOD);
            rst_n = 1'b0;
            #0.1;
            if (sout !== 1'b0) error = "sout not low at once when reset is asserted mid-frame";
            #97.2;
        end

        // Expect a whole new frame after the second release
        if (error == "") begin
            rst_n = 1'b1;
            fork
                #211.7 flag = 1'b1;
                receive_frame();
            join
            error = frame_error;
        end

        expected = mhz * 1.0e-3 * WINDOW;
        if (error != "")
            report(name, 1'b0, error);
        else
            report(name, frame_count >= expected - 1.0 && frame_count <= expected + 1.0 && frame_flag == 1,
                   $sformatf("second frame count %0d (expected %.2f), flag %0d", frame_count, expected, frame_flag));
    endtask

    initial begin
        // Apply reset once the flops have had time to go unknown
        #10.3;
        $display("counter testbench: reset applied at %0t", $realtime);

        apply_reset(157.3);
        $display("case: count at 152.625 MHz");
        run_frame("count at 152.625 MHz", 152.625, 0.0, 1, 412.9);

        apply_reset(91.7);
        $display("case: count at 168 MHz");
        run_frame("count at 168 MHz", 168.0, 0.0, 0, 0.0);

        apply_reset(203.1);
        $display("case: count at 70 MHz");
        run_frame("count at 70 MHz", 70.0, 0.0, 1, 35.2);

        apply_reset(120.4);
        $display("case: clk_div held low");
        run_frame("clk_div held low", 0.0, 0.0, 0, 0.0);

        // Start the divider about half way through the window
        apply_reset(77.7);
        $display("case: clk_div starting late");
        run_frame("clk_div starting late", 152.625, 26.3 * REF_PERIOD, 0, 0.0);

        // Raise the flag after the window, shortly before the load
        apply_reset(133.3);
        $display("case: flag 1");
        run_frame("flag 1", 120.0, 0.0, 1, 980.7);

        apply_reset(66.1);
        $display("case: flag 0");
        run_frame("flag 0", 120.0, 0.0, 0, 0.0);

        apply_reset(140.2);
        $display("case: reset mid-frame and release again");
        run_reentry("reset mid-frame and release again", 152.625);

        // Finish in reset so that the low level during reset is watched once more
        apply_reset(250.0);
        $display("case: no unknown sout after reset, low during reset");
        $display("reset_unknowns = %0d", unknowns);
        report("reset", unknowns == 0 && reset_highs == 0,
               $sformatf("%0d unknown samples, %0d high samples during reset", unknowns, reset_highs));

        $display("failures = %0d", failed);
        if (failed != 0) $fatal(0, "counter testbench failed");
        $finish(0);
    end

    final $display("%0d passed, %0d failed", passed, failed);

endmodule
