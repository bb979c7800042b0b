// Duftank model operating points
`timescale 1ns/1fs

module duftank_model_bench;

    localparam realtime REF_PERIOD  = 31.25;
    localparam realtime OFF_TIME    = 50.0;
    localparam realtime MEASURE_AT  = 200.0;
    localparam int      PERIODS     = 64;
    localparam int      DIVIDE      = 16;
    localparam int      FRAME_BITS  = 9;
    localparam int      FRAME_LIMIT = 80;

    logic en         = 1'b0;
    logic test       = 1'b0;
    logic band0      = 1'b0;
    logic band1      = 1'b0;
    logic ref_source = 1'b0;
    real  vtune      = 0.2;
    real  ibias      = 0.0;

    logic run;
    logic ref_gated;
    logic clk_div;
    logic flag;
    logic sout;
    real  frequency_hz;
    real  amplitude_v;

    realtime last_amplitude_change = 0.0;

    duftank_model model (
        .en           (en),
        .test         (test),
        .band0        (band0),
        .band1        (band1),
        .vtune        (vtune),
        .ibias        (ibias),
        .ref_clk      (ref_source),
        .run          (run),
        .ref_gated    (ref_gated),
        .clk_div      (clk_div),
        .flag         (flag),
        .frequency_hz (frequency_hz),
        .amplitude_v  (amplitude_v)
    );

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
        forever #(REF_PERIOD / 2) ref_source = ~ref_source;
    end

    always @(amplitude_v) last_amplitude_change = $realtime;

    // Measure the divided clock over whole periods
    task automatic divided_frequency(output real frequency);
        realtime first;
        @(posedge clk_div);
        first = $realtime;
        repeat (PERIODS) @(posedge clk_div);
        frequency = DIVIDE * PERIODS / (($realtime - first) * 1.0e-9);
    endtask

    // Receive the frame on sout: start bit, count[7:0] MSB first, flag
    task automatic receive_frame(output int count, output int flag_bit, output bit ok);
        int bits;
        ok = 1'b0;
        count = 0;
        flag_bit = 0;
        for (int cycle = 0; cycle < FRAME_LIMIT; cycle++) begin
            @(negedge ref_source);
            if (sout === 1'b1) begin
                ok = 1'b1;
                break;
            end
        end
        if (!ok) return;
        bits = 0;
        for (int bit_index = 0; bit_index < FRAME_BITS; bit_index++) begin
            @(negedge ref_source);
            if (sout !== 1'b0 && sout !== 1'b1) ok = 1'b0;
            bits = (bits << 1) | int'(sout === 1'b1);
        end
        count = bits >> 1;
        flag_bit = bits & 1;
    endtask

    // Run one operating point from power-down
    task automatic operating_point(input int code, input real tune, input bit frame);
        realtime en_time;
        real     measured;
        int      count;
        int      flag_bit;
        bit      ok;

        en = 1'b0;
        test = 1'b0;
        ibias = 0.0;
        #(OFF_TIME);
        band0 = code[0];
        band1 = code[1];
        vtune = tune;
        en = 1'b1;
        test = 1'b1;
        ibias = 100.0e-6;
        en_time = $realtime;

        #(MEASURE_AT);
        divided_frequency(measured);
        if (frame) begin
            receive_frame(count, flag_bit, ok);
            if (!ok) begin
                $display("error: no frame on sout for code %0d at %.4f V", code, tune);
                $fatal(1);
            end
        end else begin
            count = -1;
            flag_bit = -1;
        end
        $display("point %0d %.4f %.9e %.9e %.6f %.4f %0d %0d", code, tune, measured, frequency_hz,
                 amplitude_v, last_amplitude_change - en_time, count, flag_bit);
    endtask

    // Read the points, one "code vtune" a line
    initial begin
        string path;
        int    file;
        int    code;
        real   tune;
        int    fields;
        int    points;
        bit    frame;

        if (!$value$plusargs("points=%s", path)) begin
            $display("error: give +points=FILE");
            $fatal(1);
        end
        frame = !$test$plusargs("no_frame");
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        // Raise run for a moment with the pin current off, so the counter sees reset fall
        en = 1'b1;
        test = 1'b1;
        #1;

        points = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %f\n", code, tune);
            if (fields == -1) break;
            if (fields != 2 || code < 0 || code > 3) begin
                $display("error: %s line %0d is not a code and a Vtune", path, points + 1);
                $fatal(1);
            end
            operating_point(code, tune, frame);
            points++;
        end
        $fclose(file);
        if (points == 0) begin
            $display("error: %s holds no points", path);
            $fatal(1);
        end
        $display("points = %0d", points);
        $finish;
    end

endmodule
