`timescale 1ns / 1ps

// the nine-level conversion on the model: pixel 1 alone, one window a level
module nine_level;

    localparam int LEVELS = 9;

    `include "harness.svh"

    assign eoc = eoc_model;

    real             levels_na [LEVELS];
    int              starts [LEVELS];
    int              conversions = 0;
    string           params, level_file, code_file, stored_file;
    int              file, stored;

    initial #141 rst_n = 1'b1;

    initial begin
        int count;
        if (!$value$plusargs("levels=%s", level_file) || !$value$plusargs("codes=%s", code_file))
            $fatal(1, "nine_level: +levels=FILE and +codes=FILE are needed");
        stored = 0;
        if ($value$plusargs("stored=%s", stored_file)) begin
            stored = $fopen(stored_file, "w");
            if (stored == 0)
                $fatal(1, "nine_level: cannot write %s", stored_file);
        end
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
        light_na[0]  = levels_na[0];
        window_mode  = 1'b1;
        window_ticks = 8'd24;
        window_start = 8'(starts[0]);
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
            if (stored != 0)
                $fdisplay(stored, "%0d %.7f", conversions, element.stored_v);
            conversions++;
            if (conversions < LEVELS)
                window_start = 8'(starts[conversions]);
            if (conversions == LEVELS) begin
                $fclose(file);
                if (stored != 0)
                    $fclose(stored);
                $finish;
            end
        end

    initial begin
        #100000;
        $fatal(1, "nine_level: %0d of %0d conversions latched", conversions, LEVELS);
    end

endmodule
