// Duftank model parameters, corner tt
// Written by model/fit.tcl from its transistor runs in build/model-tt/spec/model/tt; do not edit.
// Rerun the model bench and make model-params to change them.
// FLAG_TRIP_V is the detector's trip at vthr = 0.15 V, the bench threshold.
localparam real INDUCTANCE_H             = 3.000000000e-09;
localparam real C_FIXED_F                = 1.278916554e-12;
localparam real C_STEP_F                 = 6.564132573e-14;
localparam real C_VARACTOR_F             = 2.663770495e-13;
localparam real V_CENTRE_V               = 1.395117188e+00;
localparam real V_WIDTH_V                = 3.441406250e-01;
localparam real AMPLITUDE_V              = 1.158698741e+00;
localparam real AMPLITUDE_SLOPE_V_PER_HZ = 4.895328994e-10;
localparam real AMPLITUDE_REF_HZ         = 2.442000000e+09;
localparam real START_NS                 = 3.712501589e+01;
localparam real WAKE_NS                  = 4.617495003e+01;
localparam real FLAG_TRIP_V              = 6.015625000e-01;
