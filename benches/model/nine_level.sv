`timescale 1ns / 1ps

// the nine-level conversion on the model: pixel 1 alone, one window a level
// the logic answers 2 ns after each clock edge, as its cosimulation does
module nine_level;

    localparam int LEVELS = 9;

    logic            clk = 1'b0, rst_n = 1'b0;
    logic            eoc;
    logic [3:0]      RSTN, SELN, WR;
    logic            ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP;
    logic [7:0]      ramp_code;
    logic [3:0][7:0] code;
    logic [3:0]      overflow, code_strobe, code_valid;

    logic [3:0]      RSTN_d, SELN_d, WR_d;
    logic            ACQ_d, AZ_d, REF_d, ENA_d, RD_d, CRST_d, CONV_d, ENK_d, COMP_d;
    logic [7:0]      ramp_code_d;

    real             light_na [4];
    real             levels_na [LEVELS];
    int              starts [LEVELS];
    int              conversions = 0;
    string           params, level_file, code_file;
    int              file;

    conv_ctrl control (
        .clk, .rst_n, .eoc,
        .pixel_enable (4'b0001),
        .window_mode  (1'b1),
        .window_start (8'(starts[conversions < LEVELS ? conversions : LEVELS - 1])),
        .window_ticks (8'd24),
        .RSTN, .SELN, .ACQ, .AZ, .REF, .WR, .ENA, .RD, .CRST, .CONV, .ENK, .COMP,
        .ramp_code, .code, .overflow, .code_strobe, .code_valid
    );

    assign #2 {RSTN_d, SELN_d, WR_d, ACQ_d, AZ_d, REF_d, ENA_d, RD_d, CRST_d, CONV_d, ENK_d, COMP_d, ramp_code_d} =
        {RSTN, SELN, WR, ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP, ramp_code};

    olapex_model #(.PARAMS("")) element (
        .RSTN(RSTN_d), .SELN(SELN_d), .ACQ(ACQ_d), .AZ(AZ_d), .REF(REF_d), .WR(WR_d), .ENA(ENA_d),
        .RD(RD_d), .CRST(CRST_d), .CONV(CONV_d), .ENK(ENK_d), .COMP(COMP_d), .ramp_code(ramp_code_d),
        .light_na, .mismatch_v(0.0), .EOC(eoc)
    );

    // clock edges 0.7 ns into each tick, reset released at 141 ns
    initial begin
        #0.7;
        forever #25 clk = ~clk;
    end

    initial #141 rst_n = 1'b1;

    initial begin
        int count;
        if (!$value$plusargs("levels=%s", level_file) || !$value$plusargs("codes=%s", code_file))
            $fatal(1, "nine_level: +levels=FILE and +codes=FILE are needed");
        file = $fopen(level_file, "r");
        if (file == 0)
            $fatal(1, "nine_level: cannot read %s", level_file);
        for (int k = 0; k < LEVELS; k++) begin
            count = $fscanf(file, "%f %d", levels_na[k], starts[k]);
            if (count != 2)
                $fatal(1, "nine_level: %s line %0d is not 'level_na start_code'", level_file, k + 1);
        end
        $fclose(file);
        file = $fopen(code_file, "w");
        if (file == 0)
            $fatal(1, "nine_level: cannot write %s", code_file);
        light_na[0] = levels_na[0];
        for (int p = 1; p < 4; p++)
            light_na[p] = 0.0;
    end

    // the level steps while its pixel is in reset, 250 ns into each cycle
    initial
        for (int k = 1; k < LEVELS; k++) begin
            #(250 + k * 6750 - (k == 1 ? 0 : 250 + (k - 1) * 6750));
            light_na[0] = levels_na[k];
        end

    always @(posedge clk)
        if (code_strobe[0]) begin
            $fdisplay(file, "%0d 1 %0d %0d %.3f", conversions, code[0], overflow[0], $realtime);
            conversions++;
            if (conversions == LEVELS) begin
                $fclose(file);
                $finish;
            end
        end

    initial begin
        #100000;
        $fatal(1, "nine_level: %0d of %0d conversions latched", conversions, LEVELS);
    end

endmodule
