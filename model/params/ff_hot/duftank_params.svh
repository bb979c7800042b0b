// Duftank model parameters, corner ff_hot
// Written by model/fit.tcl from its transistor runs in build/model-ff_hot/spec/model/ff_hot; do not edit.
// Rerun the model bench and make model-params to change them.
// FLAG_TRIP_V is the detector's trip at vthr = 0.15 V, the bench threshold.
localparam real INDUCTANCE_H             = 3.000000000e-09;
localparam real C_FIXED_F                = 1.202473824e-12;
localparam real C_STEP_F                 = 5.703868601e-14;
localparam real C_VARACTOR_F             = 2.602416155e-13;
localparam real V_CENTRE_V               = 1.336132813e+00;
localparam real V_WIDTH_V                = 3.644531250e-01;
localparam real AMPLITUDE_V              = 1.071892073e+00;
localparam real AMPLITUDE_SLOPE_V_PER_HZ = 4.696336144e-10;
localparam real AMPLITUDE_REF_HZ         = 2.442000000e+09;
localparam real START_NS                 = 3.711392165e+01;
localparam real WAKE_NS                  = 5.510771370e+01;
localparam real FLAG_TRIP_V              = 6.015625000e-01;
