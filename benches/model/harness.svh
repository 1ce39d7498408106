// conv_ctrl and the element's model, wired as in the cosimulation: clock edges 0.7 ns into
// each tick, and the logic's outputs reaching the element 2 ns after each edge
// the including module drives rst_n, the logic's inputs, light_na, shift_v and gain_shift,
// and eoc from eoc_model or a stand-in

localparam real PERIOD = 50.0;

logic            clk = 1'b0, rst_n = 1'b0;
logic            eoc, eoc_model;
logic [3:0]      pixel_enable = 4'b0001;
logic            window_mode = 1'b0;
logic [7:0]      window_start = 8'd255, window_ticks = 8'd255;
logic [3:0]      RSTN, SELN, WR;
logic            ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP;
logic [7:0]      ramp_code;
logic [3:0][7:0] code;
logic [3:0]      overflow, code_strobe, code_valid;

logic [3:0]      RSTN_d, SELN_d, WR_d;
logic            ACQ_d, AZ_d, REF_d, ENA_d, RD_d, CRST_d, CONV_d, ENK_d, COMP_d;
logic [7:0]      ramp_code_d;

real             light_na [4] = '{0.0, 0.0, 0.0, 0.0};
real             shift_v = 0.0;
real             gain_shift = 0.0;
real             current_ua;

conv_ctrl control (
    .clk, .rst_n, .eoc, .pixel_enable, .window_mode, .window_start, .window_ticks,
    .RSTN, .SELN, .ACQ, .AZ, .REF, .WR, .ENA, .RD, .CRST, .CONV, .ENK, .COMP,
    .ramp_code, .code, .overflow, .code_strobe, .code_valid
);

assign #2 {RSTN_d, SELN_d, WR_d, ACQ_d, AZ_d, REF_d, ENA_d, RD_d, CRST_d, CONV_d, ENK_d, COMP_d, ramp_code_d} =
    {RSTN, SELN, WR, ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP, ramp_code};

olapex_model #(.PARAMS("")) element (
    .RSTN(RSTN_d), .SELN(SELN_d), .ACQ(ACQ_d), .AZ(AZ_d), .REF(REF_d), .WR(WR_d), .ENA(ENA_d),
    .RD(RD_d), .CRST(CRST_d), .CONV(CONV_d), .ENK(ENK_d), .COMP(COMP_d), .ramp_code(ramp_code_d),
    .light_na, .mismatch_v(shift_v), .mismatch_gain(gain_shift), .ground_v(0.0), .current_ua, .EOC(eoc_model)
);

initial begin
    #0.7;
    forever #(PERIOD / 2) clk = ~clk;
end
