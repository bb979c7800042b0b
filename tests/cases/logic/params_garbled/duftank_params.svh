// Parameters cut short in the middle of a line
localparam real INDUCTANCE_H = 3.0e-9;
localparam real C_FIXED_F =
