// Duftank real-number model
`timescale 1ns/1fs

module duftank_model (
    input  logic en,
    input  logic test,
    input  logic band0,
    input  logic band1,
    input  real  vtune,
    input  real  ibias,
    input  logic ref_clk,
    output logic run,
    output logic ref_gated,
    output logic clk_div,
    output logic flag,
    output real  frequency_hz,
    output real  amplitude_v
);

    // Fitted parameters of one corner, found on the include path
    `include "duftank_params.svh"

    localparam real PI     = 3.141592653589793;
    localparam int  DIVIDE = 16;

    // Pin current of the fit's runs, and the level below which it counts as off
    localparam real IBIAS_NOMINAL_A = 100.0e-6;
    localparam real IBIAS_OFF_A     = 1.0e-6;

    // Steps of the amplitude ramp between START_NS and WAKE_NS
    localparam int RAMP_STEPS = 16;

    // Tank: C = C0 + code Cstep + Cvar (1 + tanh((Vtune - V0) / Vw)) / 2
    function automatic real tank_capacitance(input real tune, input int code);
        return C_FIXED_F + code * C_STEP_F
             + C_VARACTOR_F * (1.0 + $tanh((tune - V_CENTRE_V) / V_WIDTH_V)) / 2.0;
    endfunction

    // Carrier: f = 1 / (2 pi sqrt(L C))
    function automatic real carrier_hz(input real tune, input int code);
        return 1.0 / (2.0 * PI * $sqrt(INDUCTANCE_H * tank_capacitance(tune, code)));
    endfunction

    // Amplitude: differential peak, linear in frequency about the fit's reference
    function automatic real settled_amplitude(input real frequency);
        return AMPLITUDE_V + AMPLITUDE_SLOPE_V_PER_HZ * (frequency - AMPLITUDE_REF_HZ);
    endfunction

    int  code;
    bit  enabled;
    bit  oscillating;
    real growth;
    int  wake_count;

    assign code      = 2 * int'(band1) + int'(band0);
    assign run       = en & test;
    assign ref_gated = ref_clk & run;

    // Track the enable
    // The fit holds only at the nominal pin current, so anything between off and
    // nominal is reported rather than modelled.
    always @(en or ibias) begin
        if (ibias > IBIAS_OFF_A && $abs(ibias - IBIAS_NOMINAL_A) > 0.01 * IBIAS_NOMINAL_A)
            $error("duftank_model: pin current %g A is neither off nor the fitted %g A",
                   ibias, IBIAS_NOMINAL_A);
        enabled = en === 1'b1 && ibias > IBIAS_OFF_A;
    end

    // Wake-up
    // Every rising edge of enabled starts its own sequence, and wake_count tells a
    // sequence that a later edge or a power-down has overtaken it.
    initial begin
        oscillating = 1'b0;
        growth      = 0.0;
        wake_count  = 0;
    end

    task automatic wake_up(input int own);
        #(START_NS);
        if (own != wake_count) return;
        oscillating = 1'b1;
        for (int step = 1; step <= RAMP_STEPS; step++) begin
            #((WAKE_NS - START_NS) / RAMP_STEPS);
            if (own != wake_count) return;
            growth = real'(step) / RAMP_STEPS;
        end
    endtask

    always @(posedge enabled) begin
        wake_count++;
        fork
            wake_up(wake_count);
        join_none
    end

    always @(negedge enabled) begin
        wake_count++;
        oscillating = 1'b0;
        growth      = 0.0;
    end

    // Frequency and amplitude
    always @(*) frequency_hz = carrier_hz(vtune, code);
    always @(*) amplitude_v  = oscillating ? growth * settled_amplitude(frequency_hz) : 0.0;

    // Divided clock, clamped low unless en and test are high
    // Each edge is scheduled from the exact time of the last one, so rounding to the
    // time precision never adds up over a window.
    realtime next_edge;

    initial begin
        clk_div = 1'b0;
        forever begin
            wait (oscillating && run);
            next_edge = $realtime;
            while (oscillating && run) begin
                next_edge = next_edge + DIVIDE * 1.0e9 / (2.0 * frequency_hz);
                #(next_edge - $realtime);
                if (oscillating && run) clk_div = ~clk_div;
            end
            clk_div = 1'b0;
        end
    end

    // Detector: the comparator decides on every rising reference edge while run is high
    // As in the circuit, a flag once set holds until a power-down clears it.
    always @(posedge ref_clk or negedge en) begin
        if (!en)
            flag <= 1'b0;
        else if (run && amplitude_v > FLAG_TRIP_V)
            flag <= 1'b1;
    end

endmodule
