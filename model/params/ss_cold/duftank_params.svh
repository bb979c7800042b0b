// Duftank model parameters, corner ss_cold
// Written by model/fit.tcl from its transistor runs in build/model-ss_cold/spec/model/ss_cold; do not edit.
// Rerun the model bench and make model-params to change them.
// FLAG_TRIP_V is the detector's trip at vthr = 0.15 V, the bench threshold.
localparam real INDUCTANCE_H             = 3.000000000e-09;
localparam real C_FIXED_F                = 1.351629699e-12;
localparam real C_STEP_F                 = 7.472462454e-14;
localparam real C_VARACTOR_F             = 2.550726627e-13;
localparam real V_CENTRE_V               = 1.441210938e+00;
localparam real V_WIDTH_V                = 3.027343750e-01;
localparam real AMPLITUDE_V              = 1.196635414e+00;
localparam real AMPLITUDE_SLOPE_V_PER_HZ = 5.213883657e-10;
localparam real AMPLITUDE_REF_HZ         = 2.442000000e+09;
localparam real START_NS                 = 4.041569797e+01;
localparam real WAKE_NS                  = 4.600361311e+01;
localparam real FLAG_TRIP_V              = 6.015625000e-01;
