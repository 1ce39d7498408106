`timescale 1ns / 1ps

// elements with their own decision-level shift and CDS gain error, drawn from the model's
// offset and gain sigmas, each converting the nine levels of the codes bench on pixel 1, one
// 24-code window a level
module model_spread;

    localparam int  LEVELS = 9;

    `include "harness.svh"

    assign eoc = eoc_model;

    initial begin
        window_mode  = 1'b1;
        window_ticks = 8'd24;
    end

    initial #141 rst_n = 1'b1;

    // one conversion a cycle
    // the next level is set as soon as a code is latched, which is after the hold of its own
    // cycle and before the next cycle's pixel leaves reset
    event latched;
    int   result, result_overflow;

    always @(negedge clk)
        if (code_strobe[0]) begin
            result = int'(code[0]);
            result_overflow = int'(overflow[0]);
            -> latched;
        end

    task automatic convert(input real light, input int start);
        int limit = 800;
        light_na[0] = light;
        window_start = 8'(start);
        fork : waiting
            @(latched);
            begin
                repeat (limit) @(posedge clk);
                $fatal(1, "model_spread: no code latched in %0d cycles", limit);
            end
        join_any
        disable waiting;
    endtask

    real levels_na [LEVELS];
    int  starts [LEVELS];

    initial begin
        string path, level_path;
        int    file, count, elements, seed;
        real   shift_lsb, gain;
        if (!$value$plusargs("levels=%s", level_path) || !$value$plusargs("out=%s", path)
            || !$value$plusargs("elements=%d", elements) || !$value$plusargs("seed=%d", seed))
            $fatal(1, "model_spread: +levels=FILE +out=FILE +elements=N +seed=N are needed");
        #1;
        if (element.offset_sigma_lsb <= 0.0 || element.gain_sigma <= 0.0)
            $fatal(1, "model_spread: the model's offset and gain sigmas must be above zero");

        file = $fopen(level_path, "r");
        if (file == 0)
            $fatal(1, "model_spread: cannot read %s", level_path);
        for (int k = 0; k < LEVELS; k++) begin
            count = $fscanf(file, "%f %d", levels_na[k], starts[k]);
            if (count != 2)
                $fatal(1, "model_spread: %s line %0d is not 'level_na start_code'", level_path, k + 1);
        end
        $fclose(file);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_spread: cannot write %s", path);
        $fdisplay(file, "# element, shift (LSB), gain error, level, photocurrent (nA), code, overflow; sigmas %.5f LSB and %.7f",
                  element.offset_sigma_lsb, element.gain_sigma);

        // the shift and gain are set after the last element's decision, before the next cycle's
        for (int e = 0; e < elements; e++) begin
            shift_lsb  = element.offset_sigma_lsb * $dist_normal(seed, 0, 1000000) / 1.0e6;
            gain       = element.gain_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
            shift_v    = shift_lsb * element.dac_lsb_v;
            gain_shift = gain;
            for (int k = 0; k < LEVELS; k++) begin
                convert(levels_na[k], starts[k]);
                $fdisplay(file, "%0d %.6f %.8f %0d %.4f %0d %0d", e, shift_lsb, gain, k, levels_na[k], result, result_overflow);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
