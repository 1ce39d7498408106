`timescale 1ns / 1ps

module logic_bench;

    localparam int  CYCLE_LIMIT = 1000000;

    // a decision predicted this close to the next clock edge may be sampled a tick later
    localparam real EDGE_MARGIN = 3.0;

    // planned conversions of the running batch, in the order of their cycles
    localparam int PLANS = 512;

    int      plan_pixel [PLANS], plan_start [PLANS], plan_ticks [PLANS], plan_low [PLANS], plan_code [PLANS];
    bit      plan_overflow [PLANS], plan_either [PLANS];
    real     plan_light [PLANS], plan_shift [PLANS];
    int      plan_eoc_code [PLANS];
    real     plan_eoc_offset [PLANS];
    realtime plan_step_at [PLANS];
    string   plan_label [PLANS];
    int      planned = 0, started = 0, latched = 0;

    `include "harness.svh"

    logic            eoc_stand_in = 1'b1;
    bit              stand_in = 1'b0;

    assign eoc = stand_in ? eoc_stand_in : eoc_model;

    `include "transfer.svh"

    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "logic_bench: not finished after %0d clock cycles", CYCLE_LIMIT);
    end

    // failures
    int failures = 0, checked = 0, tolerated = 0;

    function automatic void fail(string what);
        failures++;
        $display("FAIL %s", what);
    endfunction

    // decision time after the clock edge that shows the expected code, from the comparator's
    // parameters; the step before it is taken as settled
    function automatic real decision_ns(int expected, real place, int start);
        real threshold, overdrive, crossing, delay;
        threshold = ramp_v(0.0) + place * element.lsb_v;
        overdrive = threshold - ramp_v(expected);
        crossing  = 0.0;
        if (expected < start)
            crossing = element.buf_dead_ns + element.buf_tau_ns
                       * $ln((ramp_v(expected + 1) - ramp_v(expected)) / overdrive);
        delay = element.comp_delay_ns + element.comp_slope_ns * $ln(0.5 * element.lsb_v / overdrive);
        return 2.0 + crossing + (delay > 0.0 ? delay : 0.0);
    endfunction

    // one conversion whose decision level sits at place, in codes, in a window of codes from
    // start down to start - ticks; the comparator decides on the first code below the level
    // codes below the dark level are reached by moving the decision level through mismatch_v
    task automatic plan(int pixel, real place, int start, int ticks, string label);
        int  n, low, below;
        real level;
        if (planned == PLANS)
            $fatal(1, "logic_bench: more than %0d conversions in a batch", PLANS);
        n = planned++;
        plan_pixel[n]    = pixel;
        plan_start[n]    = start;
        plan_ticks[n]    = ticks;
        plan_label[n]    = label;
        plan_eoc_code[n] = -1;
        plan_shift[n]    = 0.0;
        plan_light[n]    = light_for(place, 0.0);
        if (plan_light[n] < 0.0) begin
            plan_light[n] = 0.0;
            plan_shift[n] = (place - position(0.0, 0.0)) * element.lsb_v;
        end

        level = position(plan_light[n], plan_shift[n]);
        low = start > ticks ? start - ticks : 0;
        below = int'($ceil(level)) - 1;
        plan_low[n] = low;
        plan_overflow[n] = below < low;
        plan_code[n] = plan_overflow[n] ? 0 : (below > start ? start : below);
        plan_either[n] = !plan_overflow[n] && decision_ns(plan_code[n], level, start) > PERIOD - EDGE_MARGIN;
    endtask

    // one conversion on the stand-in, whose EOC falls offset_ns from the clock edge after the
    // one that shows step_code; a fall exactly on the edge may be sampled on either side
    task automatic plan_stand_in(int pixel, int step_code, real offset_ns, string label);
        int n;
        if (planned == PLANS)
            $fatal(1, "logic_bench: more than %0d conversions in a batch", PLANS);
        n = planned++;
        plan_pixel[n]      = pixel;
        plan_start[n]      = 255;
        plan_ticks[n]      = 255;
        plan_low[n]        = 0;
        plan_label[n]      = label;
        plan_light[n]      = 0.0;
        plan_shift[n]      = 0.0;
        plan_eoc_code[n]   = step_code;
        plan_eoc_offset[n] = offset_ns;
        plan_step_at[n]    = -1.0;
        plan_overflow[n]   = 1'b0;
        plan_either[n]     = offset_ns == 0.0;
        plan_code[n]       = offset_ns > 0.0 ? step_code - 1 : step_code;
    endtask

    // cycle start: the next planned conversion goes to the selected pixel
    int current = -1, current_plan = -1;

    always @(posedge ACQ) begin
        #5;
        current = -1;
        for (int i = 0; i < 4; i++)
            if (SELN[i] === 1'b0)
                current = i;
        current_plan = -1;
        if (started < planned) begin
            current_plan = started++;
            if (current != plan_pixel[current_plan])
                fail($sformatf("%s: cycle of pixel %0d, expected pixel %0d", plan_label[current_plan],
                               current + 1, plan_pixel[current_plan] + 1));
            if (current >= 0)
                light_na[current] = plan_light[current_plan];
            shift_v      = plan_shift[current_plan];
            window_start = 8'(plan_start[current_plan]);
            window_ticks = 8'(plan_ticks[current_plan]);
        end
    end

    // eoc stand-in
    realtime last_edge = 0.0;

    always @(posedge clk) begin
        last_edge = $realtime;
        #0.01;
        if (stand_in && COMP && current_plan >= 0)
            if (plan_eoc_code[current_plan] >= 0 && plan_step_at[current_plan] < 0.0
                && int'(ramp_code) == plan_eoc_code[current_plan]) begin
                plan_step_at[current_plan] = last_edge;
                fork
                    #(PERIOD + plan_eoc_offset[current_plan] - 0.01) eoc_stand_in = 1'b0;
                join_none
            end
    end

    always @(negedge COMP_d)
        eoc_stand_in = 1'b1;

    // code registers
    logic [3:0]      latched_before = '0;
    logic [3:0][7:0] last_code;
    logic [3:0]      last_overflow;

    task automatic check_strobe(int pixel);
        int    n, seen, gap;
        bit    right;
        string label;
        checked++;
        if (latched == started) begin
            fail($sformatf("pixel %0d latched a code in a cycle with no planned conversion", pixel + 1));
            return;
        end
        n = latched++;
        label = plan_label[n];
        seen = int'(code[pixel]);

        if (pixel != plan_pixel[n])
            fail($sformatf("%s: latched on pixel %0d, expected pixel %0d", label, pixel + 1, plan_pixel[n] + 1));
        if (code_valid[pixel] !== 1'b1)
            fail($sformatf("%s: pixel %0d strobed without valid", label, pixel + 1));

        // a decision one tick late reads one code lower, or overflows at the window's last code,
        // since the tail then ends before the fall is taken
        right = overflow[pixel] === plan_overflow[n] && seen == plan_code[n];
        if (!right && plan_either[n]) begin
            if (plan_code[n] == plan_low[n])
                right = overflow[pixel] === 1'b1 && seen == 0;
            else
                right = overflow[pixel] === 1'b0 && seen == plan_code[n] - 1;
            tolerated += right;
        end
        if (!right)
            fail($sformatf("%s: code %0d overflow %0d, expected code %0d overflow %0d (tolerance %0d)", label,
                           seen, overflow[pixel], plan_code[n], plan_overflow[n], plan_either[n]));

        // a fall in the tick that shows code k latches k, and the strobe follows on the third edge
        if (plan_eoc_code[n] >= 0) begin
            gap = int'(($realtime - PERIOD / 2 - plan_step_at[n]) / PERIOD);
            if (plan_step_at[n] < 0.0)
                fail($sformatf("%s: the ramp never showed code %0d", label, plan_eoc_code[n]));
            else if (gap != 3 + plan_eoc_code[n] - seen)
                fail($sformatf("%s: code %0d strobed %0d ticks after code %0d was shown, expected %0d",
                               label, seen, gap, plan_eoc_code[n], 3 + plan_eoc_code[n] - seen));
        end

        for (int j = 0; j < 4; j++)
            if (j != pixel && latched_before[j] && (code[j] !== last_code[j] || overflow[j] !== last_overflow[j]))
                fail($sformatf("%s: pixel %0d's code changed without a strobe", label, j + 1));
            else if (j != pixel && !latched_before[j] && code_valid[j] !== 1'b0)
                fail($sformatf("%s: pixel %0d valid before its first code", label, j + 1));
        latched_before[pixel] = 1'b1;
        last_code[pixel]      = code[pixel];
        last_overflow[pixel]  = overflow[pixel];
    endtask

    // pixels outside their own cycle stay in reset and deselected
    logic [3:0] held_fault = '0, disabled_strobe = '0;

    always @(negedge clk)
        if (rst_n) begin
            if ($countones(code_strobe) > 1)
                fail($sformatf("pixels %b strobed together", code_strobe));
            for (int i = 0; i < 4; i++) begin
                if (i != current && (RSTN[i] !== 1'b0 || SELN[i] !== 1'b1 || WR[i] !== 1'b0))
                    held_fault[i] = 1'b1;
                if (!pixel_enable[i] && code_strobe[i])
                    disabled_strobe[i] = 1'b1;
                if (code_strobe[i])
                    check_strobe(i);
            end
        end

    // run the planned conversions from reset
    task automatic run_batch(string name, logic [3:0] enable, bit windowed);
        int limit, waited;
        rst_n = 1'b0;
        pixel_enable = enable;
        window_mode  = windowed;
        started = 0;
        latched = 0;
        current = -1;
        current_plan = -1;
        latched_before = '0;
        held_fault = '0;
        disabled_strobe = '0;
        repeat (2) @(posedge clk);
        #15.3 rst_n = 1'b1;

        limit = 400 * planned + 20;
        waited = 0;
        while (latched < planned && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        for (int n = latched; n < planned; n++)
            fail($sformatf("%s: no code latched", plan_label[n]));

        // the monitor runs on falling edges, so the batch ends on a rising one
        @(posedge clk);
        rst_n = 1'b0;
        planned = 0;

        for (int i = 0; i < 4; i++) begin
            if (held_fault[i])
                fail($sformatf("%s: pixel %0d out of reset or selected outside its own cycle", name, i + 1));
            if (disabled_strobe[i])
                fail($sformatf("%s: disabled pixel %0d strobed", name, i + 1));
        end
    endtask

    // cases
    int  starts [9]  = '{140, 32, 248, 255, 10, 100, 60, 255, 0};
    int  lengths [9] = '{24, 24, 24, 24, 24, 1, 100, 255, 5};
    real offsets [7] = '{-0.3, -0.1, -0.02, 0.0, 0.02, 0.1, 0.3};
    int  steps [5]   = '{255, 200, 128, 37, 2};

    initial begin
        int    place, low, pixel;
        string name;
        #1;
        check_transfer();
        integration_ns = (control.HOLD - control.REF_END) * PERIOD;

        // every code of a full ramp, at the centre of each code
        for (int k = 0; k < 256; k++)
            plan(k % 4, k + 0.5, 255, 255, $sformatf("every code, code %0d", k));
        run_batch("every code", 4'b1111, 1'b0);

        // end codes near both of their edges, above full scale and never crossing
        plan(0, 0.1, 255, 255, "code 0, low edge");
        plan(1, 0.9, 255, 255, "code 0, high edge");
        plan(2, 1.1, 255, 255, "code 1, low edge");
        plan(3, 1.9, 255, 255, "code 1, high edge");
        plan(0, 254.1, 255, 255, "code 254, low edge");
        plan(1, 254.9, 255, 255, "code 254, high edge");
        plan(2, 255.1, 255, 255, "code 255, low edge");
        plan(3, 255.9, 255, 255, "code 255, high edge");
        plan(0, 262.0, 255, 255, "above full scale");
        plan(1, -0.5, 255, 255, "never crossing, half a code below code 0");
        plan(2, -3.0, 255, 255, "never crossing, three codes below code 0");
        plan(3, 0.5, 255, 255, "code 0 after an overflow on another pixel");
        run_batch("end codes", 4'b1111, 1'b0);

        plan(0, -3.0, 255, 255, "overflow on pixel 1");
        plan(1, 77.5, 255, 255, "code 77 on pixel 2");
        plan(0, 12.5, 255, 255, "code 12 on pixel 1 after its overflow");
        plan(1, -0.5, 255, 255, "overflow on pixel 2 after code 77");
        run_batch("overflow", 4'b0011, 1'b0);

        // windows: a level inside at both ends and mid-way, one above and one below
        pixel = 0;
        for (int w = 0; w < 9; w++) begin
            name = $sformatf("window %0d down %0d", starts[w], lengths[w]);
            low = starts[w] > lengths[w] ? starts[w] - lengths[w] : 0;
            plan(pixel++ % 4, starts[w] + 0.5, starts[w], lengths[w], {name, ", top code"});
            plan(pixel++ % 4, (starts[w] + low) / 2 + 0.5, starts[w], lengths[w], {name, ", mid code"});
            plan(pixel++ % 4, low + 0.5, starts[w], lengths[w], {name, ", last code"});
            plan(pixel++ % 4, starts[w] + 3.5, starts[w], lengths[w], {name, ", level above"});
            plan(pixel++ % 4, low - 2.5, starts[w], lengths[w], {name, ", level below"});
        end
        run_batch("windows", 4'b1111, 1'b1);

        // every non-empty set of enabled pixels, two rounds each, disabled pixels lit
        for (int enable = 1; enable < 16; enable++) begin
            for (int i = 0; i < 4; i++)
                light_na[i] = enable[i] ? 0.0 : light_for(200.5, 0.0);
            for (int round = 0; round < 2; round++)
                for (int i = 0; i < 4; i++)
                    if (enable[i]) begin
                        place = (37 * enable + 61 * i + 17 * round) % 250 + 3;
                        plan(i, place + 0.5, 255, 255,
                             $sformatf("pixels %b, round %0d, pixel %0d", 4'(enable), round + 1, i + 1));
                    end
            run_batch($sformatf("pixels %b", 4'(enable)), 4'(enable), 1'b0);
        end

        // eoc from the stand-in a few hundred ps either side of a clock edge
        stand_in = 1'b1;
        pixel = 0;
        for (int s = 0; s < 5; s++)
            for (int o = 0; o < 7; o++)
                plan_stand_in(pixel++ % 4, steps[s], offsets[o],
                              $sformatf("eoc %0d ps from the edge after code %0d",
                                        int'(1000 * offsets[o]), steps[s]));
        run_batch("eoc near an edge", 4'b1111, 1'b0);
        stand_in = 1'b0;

        $display("%0d codes checked, %0d within the one-code tolerance", checked, tolerated);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
