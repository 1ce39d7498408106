`timescale 1ns / 1ps

// d_cosim port element 0 is the most significant bit of each vector
module conv_cosim #(
    parameter bit         WINDOWED     = `COSIM_WINDOWED,
    parameter logic [3:0] PIXEL_ENABLE = `COSIM_PIXEL_ENABLE,
    parameter logic [7:0] WINDOW_TICKS = `COSIM_WINDOW_TICKS,
    parameter logic [71:0] STARTS      = `COSIM_STARTS,
    parameter string      CODE_FILE    = "codes.txt"
) (
    input  logic [2:0]  digital_in,
    output logic [28:0] digital_out
);

    logic            clk, rst_n, eoc;
    logic [3:0]      RSTN, SELN, WR;
    logic            ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP;
    logic [7:0]      ramp_code;
    logic [3:0][7:0] code;
    logic [3:0]      overflow, code_strobe, code_valid;

    int              conversions = 0;
    int              pixels;
    int              file;
    realtime         last_edge = 0.0;

    assign {clk, rst_n, eoc} = digital_in;

    // select goes out inverted, so that the operating point, taken with every
    // output at 0 before the logic has run, deselects every pixel
    assign digital_out = {RSTN[0], RSTN[1], RSTN[2], RSTN[3], ~SELN[0], ~SELN[1], ~SELN[2], ~SELN[3],
                          ACQ, AZ, REF, WR[0], WR[1], WR[2], WR[3], ENA, RD, CRST, CONV, ENK, COMP,
                          ramp_code};

    // STARTS lists the first conversion's start code first
    conv_ctrl control (
        .clk, .rst_n, .eoc,
        .pixel_enable (PIXEL_ENABLE),
        .window_mode  (WINDOWED),
        .window_start (STARTS[8 * (8 - conversions % 9) +: 8]),
        .window_ticks (WINDOW_TICKS),
        .RSTN, .SELN, .ACQ, .AZ, .REF, .WR, .ENA, .RD, .CRST, .CONV, .ENK, .COMP,
        .ramp_code, .code, .overflow, .code_strobe, .code_valid
    );

    initial begin
        pixels = $countones(PIXEL_ENABLE);
        file = $fopen(CODE_FILE, "w");
        if (file == 0) begin
            $display("Error: conv_cosim cannot write %s", CODE_FILE);
            $finish;
        end
    end

    // one line a latch: frame, pixel, code, overflow, time of the latching edge in ns
    always @(posedge clk) begin
        for (int i = 0; i < 4; i++)
            if (code_strobe[i]) begin
                $fdisplay(file, "%0d %0d %0d %0d %.3f", conversions / pixels, i + 1, code[i], overflow[i],
                          last_edge);
                $fflush(file);
                conversions++;
            end
        last_edge = $realtime;
    end

endmodule
