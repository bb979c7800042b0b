// Duftank model parameters, corner tt
// Written by model/fit.tcl from its transistor runs in build/model-tt/spec/model/tt; do not edit.
// Rerun the model bench and make model-params to change them.
// FLAG_TRIP_V is the detector's trip at vthr = 0.15 V, the bench threshold.
localparam real INDUCTANCE_H             = 3.000000000e-09;
localparam real C_FIXED_F                = 1.275894240e-12;
localparam real C_STEP_F                 = 6.574578801e-14;
localparam real C_VARACTOR_F             = 2.754459184e-13;
localparam real V_CENTRE_V               = 1.334765625e+00;
localparam real V_WIDTH_V                = 3.535156250e-01;
localparam real AMPLITUDE_V              = 1.158136893e+00;
localparam real AMPLITUDE_SLOPE_V_PER_HZ = 4.926273303e-10;
localparam real AMPLITUDE_REF_HZ         = 2.442000000e+09;
localparam real START_NS                 = 3.792413849e+01;
localparam real WAKE_NS                  = 4.951198106e+01;
localparam real FLAG_TRIP_V              = 6.015625000e-01;
