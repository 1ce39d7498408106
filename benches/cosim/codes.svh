// pixel 1 alone, one 24-code window a conversion
// each start code is the level's expected code at typical plus 12
`define COSIM_WINDOWED     1'b1
`define COSIM_PIXEL_ENABLE 4'b0001
`define COSIM_WINDOW_TICKS 8'd24
`define COSIM_STARTS       {8'd32, 8'd59, 8'd86, 8'd113, 8'd140, 8'd167, 8'd194, 8'd221, 8'd248}
