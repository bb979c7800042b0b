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

    int      code;
    realtime en_rise;
    bit      enabled;
    real     since_en_ns;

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
        if (en === 1'b1 && ibias > IBIAS_OFF_A) begin
            if (!enabled) en_rise = $realtime;
            enabled = 1'b1;
        end else begin
            enabled = 1'b0;
        end
    end

    // Frequency and amplitude after wake-up
    // The carrier appears at START_NS and its amplitude ramps to the settled value at WAKE_NS.
    always @(*) frequency_hz = carrier_hz(vtune, code);

    initial begin
        amplitude_v = 0.0;
        forever begin
            #0.1;
            if (!enabled) begin
                amplitude_v = 0.0;
            end else begin
                since_en_ns = $realtime - en_rise;
                if (since_en_ns < START_NS)
                    amplitude_v = 0.0;
                else if (since_en_ns >= WAKE_NS)
                    amplitude_v = settled_amplitude(frequency_hz);
                else
                    amplitude_v = settled_amplitude(frequency_hz)
                                * (since_en_ns - START_NS) / (WAKE_NS - START_NS);
            end
        end
    end

    // Divided clock
    // Each edge is scheduled from the exact time of the last one, so rounding to the
    // time precision never adds up over a window.
    realtime next_edge;

    initial begin
        clk_div = 1'b0;
        forever begin
            wait (enabled && amplitude_v > 0.0);
            next_edge = $realtime;
            while (enabled) begin
                next_edge = next_edge + DIVIDE * 1.0e9 / (2.0 * frequency_hz);
                #(next_edge - $realtime);
                if (enabled) clk_div = ~clk_div;
            end
            clk_div = 1'b0;
        end
    end

    // Detector: the comparator decides on every rising reference edge while enabled
    always @(posedge ref_clk or negedge en) begin
        if (!en) flag <= 1'b0;
        else     flag <= amplitude_v > FLAG_TRIP_V;
    end

endmodule
