`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 50.0;
    localparam int  TRIALS = 12;

    // more than two full-ramp cycles of four pixels
    localparam int  EDGES = 3000;

    logic            clk, rst_n, eoc;
    logic [3:0]      pixel_enable;
    logic            window_mode;
    logic [7:0]      window_start, window_ticks;
    logic [3:0]      RSTN, SELN, WR;
    logic            ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP;
    logic [7:0]      ramp_code;
    logic [3:0][7:0] code;
    logic [3:0]      overflow, code_strobe, code_valid;

    conv_ctrl control (
        .clk, .rst_n, .eoc, .pixel_enable, .window_mode, .window_start, .window_ticks,
        .RSTN, .SELN, .ACQ, .AZ, .REF, .WR, .ENA, .RD, .CRST, .CONV, .ENK, .COMP,
        .ramp_code, .code, .overflow, .code_strobe, .code_valid
    );

    int unknowns = 0, reports = 0;
    int seed = 7;

    // Icarus evaluates $isunknown wrongly on some wide vectors, so each output is XOR-reduced
    task automatic sample(string when);
        string names = "";
        int    count = 0;
        if (^RSTN === 1'bx)        begin count++; names = {names, " RSTN"}; end
        if (^SELN === 1'bx)        begin count++; names = {names, " SELN"}; end
        if (^WR === 1'bx)          begin count++; names = {names, " WR"}; end
        if (ACQ !== 1'b0 && ACQ !== 1'b1)   begin count++; names = {names, " ACQ"}; end
        if (AZ !== 1'b0 && AZ !== 1'b1)     begin count++; names = {names, " AZ"}; end
        if (REF !== 1'b0 && REF !== 1'b1)   begin count++; names = {names, " REF"}; end
        if (ENA !== 1'b0 && ENA !== 1'b1)   begin count++; names = {names, " ENA"}; end
        if (RD !== 1'b0 && RD !== 1'b1)     begin count++; names = {names, " RD"}; end
        if (CRST !== 1'b0 && CRST !== 1'b1) begin count++; names = {names, " CRST"}; end
        if (CONV !== 1'b0 && CONV !== 1'b1) begin count++; names = {names, " CONV"}; end
        if (ENK !== 1'b0 && ENK !== 1'b1)   begin count++; names = {names, " ENK"}; end
        if (COMP !== 1'b0 && COMP !== 1'b1) begin count++; names = {names, " COMP"}; end
        if (^ramp_code === 1'bx)   begin count++; names = {names, " ramp_code"}; end
        if (^code === 1'bx)        begin count++; names = {names, " code"}; end
        if (^overflow === 1'bx)    begin count++; names = {names, " overflow"}; end
        if (^code_strobe === 1'bx) begin count++; names = {names, " code_strobe"}; end
        if (^code_valid === 1'bx)  begin count++; names = {names, " code_valid"}; end
        unknowns += count;
        if (count > 0 && reports++ < 20)
            $display("UNKNOWN %s:%s", when, names);
    endtask

    task automatic random_inputs();
        eoc          = $random(seed);
        pixel_enable = $random(seed);
        window_mode  = $random(seed);
        window_start = $random(seed);
        window_ticks = $random(seed);
    endtask

    task automatic unknown_inputs();
        {eoc, pixel_enable, window_mode, window_start, window_ticks} = 'x;
    endtask

    initial begin
        int after;
        clk   = 1'bx;
        rst_n = 1'bx;
        unknown_inputs();

        for (int trial = 1; trial <= TRIALS; trial++) begin
            // reset asserted with the clock and every input unknown
            #7 rst_n = 1'b0;
            clk = 1'bx;
            unknown_inputs();
            #10 sample($sformatf("trial %0d, reset held, inputs unknown", trial));

            // clock running under reset, inputs unknown on odd trials and random on even ones
            repeat (4) begin
                clk = 1'b0;
                #(PERIOD / 2);
                if (trial % 2)
                    unknown_inputs();
                else
                    random_inputs();
                clk = 1'b1;
                #(PERIOD / 2);
                sample($sformatf("trial %0d, reset held, clock running", trial));
            end

            // release at a random point of the low phase, then random inputs on every edge
            clk = 1'b0;
            random_inputs();
            #(1 + $unsigned($random(seed)) % 23);
            rst_n = 1'b1;
            sample($sformatf("trial %0d, at release", trial));
            for (after = 1; after <= EDGES; after++) begin
                #(PERIOD / 2) clk = 1'b1;
                eoc = $random(seed);
                #(PERIOD / 2) clk = 1'b0;
                sample($sformatf("trial %0d, %0d edges after release", trial, after));
            end
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
