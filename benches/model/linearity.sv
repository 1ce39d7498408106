`timescale 1ns / 1ps

// full-ramp conversions on pixel 1, finding the lowest photocurrent of every code
// photocurrents below zero stand for levels below dark, which the model extends along its table
module model_linearity;

    // sweep step and the width at which a transition's bisection stops, in codes
    localparam real SWEEP_LSB = 0.25;
    localparam real RESOLUTION_LSB = 0.001;

    localparam int  SWEEP = int'(259 / SWEEP_LSB) + 1;

    `include "harness.svh"

    assign eoc = eoc_model;

    `include "transfer.svh"

    initial #141 rst_n = 1'b1;

    // one conversion a cycle
    // the next level is set as soon as a code is latched, which is after the hold of its own
    // cycle and before the next cycle's pixel leaves reset
    event latched;
    int   result, conversions = 0;
    bit   seen [256];

    always @(negedge clk)
        if (code_strobe[0]) begin
            result = overflow[0] ? -1 : int'(code[0]);
            if (result >= 0)
                seen[result] = 1'b1;
            conversions++;
            -> latched;
        end

    task automatic convert(input real light, output int converted);
        int limit = 800;
        light_na[0] = light;
        fork : waiting
            @(latched);
            begin
                repeat (limit) @(posedge clk);
                $fatal(1, "model_linearity: no code latched in %0d cycles", limit);
            end
        join_any
        disable waiting;
        converted = result;
    endtask

    real sweep_light [SWEEP];
    int  sweep_code [SWEEP];
    real transition [256];

    initial begin
        string path;
        int    file, converted, first;
        real   step, low, high, middle;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_linearity: +out=FILE is needed");
        #1;
        check_transfer();
        integration_ns = (control.HOLD - control.REF_END) * PERIOD;

        // coarse sweep from two codes below code 0 to three above code 255
        step = SWEEP_LSB * (light_for(256.0, 0.0) - light_for(0.0, 0.0)) / 256.0;
        for (int i = 0; i < SWEEP; i++) begin
            sweep_light[i] = light_for(-2.0, 0.0) + i * step;
            convert(sweep_light[i], sweep_code[i]);
        end
        if (sweep_code[0] >= 0 || sweep_code[SWEEP - 1] != 255)
            $fatal(1, "model_linearity: the sweep does not span the ramp (codes %0d to %0d)",
                   sweep_code[0], sweep_code[SWEEP - 1]);

        // each transition bisected from the sweep step that crosses it
        for (int k = 0; k < 256; k++) begin
            first = 0;
            while (sweep_code[first] < k)
                first++;
            low  = sweep_light[first - 1];
            high = sweep_light[first];
            while (high - low > RESOLUTION_LSB / SWEEP_LSB * step) begin
                middle = 0.5 * (low + high);
                convert(middle, converted);
                if (converted >= k)
                    high = middle;
                else
                    low = middle;
            end
            transition[k] = 0.5 * (low + high);
        end

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_linearity: cannot write %s", path);
        $fdisplay(file, "# code, lowest photocurrent of that code or above (nA), code seen; %0d conversions",
                  conversions);
        for (int k = 0; k < 256; k++)
            $fdisplay(file, "%0d %.9f %0d", k, transition[k], seen[k]);
        $fclose(file);
        convert(0.0, converted);
        $display("model_linearity: %0d conversions, code %0d in the dark", conversions, converted);
        $finish;
    end

endmodule
