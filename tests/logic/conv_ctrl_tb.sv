`timescale 1ns / 1ps

module conv_ctrl_tb;

    localparam real PERIOD = 50.0;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            eoc;
    logic [3:0]      pixel_enable = 4'b1111;
    logic            window_mode = 1'b0;
    logic [7:0]      window_start = 8'd255;
    logic [7:0]      window_ticks = 8'd255;

    logic [3:0]      RSTN, SELN, WR;
    logic            ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP;
    logic [7:0]      ramp_code;
    logic [3:0][7:0] code;
    logic [3:0]      overflow, code_strobe, code_valid;

    int passed = 0;
    int failed = 0;

    always #(PERIOD / 2) clk = ~clk;

    conv_ctrl dut (
        .clk, .rst_n, .eoc, .pixel_enable, .window_mode, .window_start, .window_ticks,
        .RSTN, .SELN, .ACQ, .AZ, .REF, .WR, .ENA, .RD, .CRST, .CONV, .ENK, .COMP,
        .ramp_code, .code, .overflow, .code_strobe, .code_valid
    );

    // element stand-in
    // eoc falls a set delay after the ramp code reaches the pixel's level with
    // COMP high, and rises when COMP falls, as the element's latch-off does;
    // a negative level is never reached
    int  level [4] = '{-1, -1, -1, -1};
    real delay = 20.0;
    bit  glitch_in_conv = 1'b0;
    logic crossed, glitch_low = 1'b0, eoc_model = 1'b1;
    int  active;

    always_comb begin
        active = 0;
        for (int i = 0; i < 4; i++)
            if (RSTN[i])
                active = i;
    end

    assign crossed = COMP && int'(ramp_code) <= level[active];

    always @(crossed)
        eoc_model <= #(delay) !crossed;

    // a low pulse between CONV and COMP, as a disturbance before the comparator is armed
    always @(posedge CONV)
        if (glitch_in_conv) begin
            #(delay) glitch_low = 1'b1;
            #(PERIOD) glitch_low = 1'b0;
        end

    assign eoc = eoc_model && !glitch_low;

    // latch monitor, {pixel, code, overflow}
    logic [11:0] latches [$];

    always @(negedge clk)
        if (rst_n)
            for (int i = 0; i < 4; i++)
                if (code_strobe[i]) begin
                    latches.push_back({3'(i + 1), code[i], overflow[i]});
                    if (!code_valid[i])
                        fail($sformatf("pixel %0d strobed without valid", i + 1));
                end

    function automatic void pass_check(bit ok, string what);
        if (ok)
            passed++;
        else
            fail(what);
    endfunction

    function automatic void fail(string what);
        failed++;
        $display("FAIL %s", what);
    endfunction

    task automatic restart();
        rst_n = 1'b0;
        latches.delete();
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_latches(int count);
        int limit = 4 * 400 * (count + 1);
        while (latches.size() < count && limit > 0) begin
            @(negedge clk);
            limit--;
        end
    endtask

    task automatic expect_latch(int index, int pixel, int expected, bit expected_overflow, string label);
        logic [11:0] seen;
        if (index >= latches.size()) begin
            fail($sformatf("%s: latch %0d missing", label, index));
            return;
        end
        seen = latches[index];
        pass_check(seen == {3'(pixel), 8'(expected), expected_overflow},
                   $sformatf("%s: pixel %0d code %0d overflow %0d, expected pixel %0d code %0d overflow %0d",
                             label, seen[11:9], seen[8:1], seen[0],
                             pixel, expected, expected_overflow));
    endtask

    // phase timing, built up event by event
    logic [3:0] rstn_expected, seln_expected, wr_expected;
    logic       acq_expected, az_expected, ref_expected, ena_expected, rd_expected;
    logic       crst_expected, conv_expected, enk_expected, comp_expected;

    task automatic apply_events(int t, int pixel);
        case (t)
            0: begin
                {rstn_expected, wr_expected} = '0;
                seln_expected = 4'b1111;
                {rd_expected, crst_expected, conv_expected, enk_expected, comp_expected} = '0;
                seln_expected[pixel] = 1'b0;
                wr_expected[pixel] = 1'b1;
                {acq_expected, az_expected, ref_expected, ena_expected} = 4'b1111;
            end
            10: rstn_expected[pixel] = 1'b1;
            12: az_expected = 1'b0;
            13: ref_expected = 1'b0;
            94: wr_expected[pixel] = 1'b0;
            95: begin
                acq_expected = 1'b0;
                seln_expected[pixel] = 1'b1;
            end
            96: begin
                wr_expected[pixel] = 1'b1;
                {rd_expected, enk_expected, crst_expected} = 3'b111;
            end
            105: crst_expected = 1'b0;
            106: rd_expected = 1'b0;
            107: begin
                wr_expected[pixel] = 1'b0;
                ena_expected = 1'b0;
                conv_expected = 1'b1;
            end
            108: comp_expected = 1'b1;
            default: ;
        endcase
    endtask

    function automatic int expected_ramp(int t, int start, int span, int previous);
        if (t < 96)
            return previous;
        if (t <= 108)
            return start;
        return (start - (t - 108) > start - span) ? start - (t - 108) : start - span;
    endfunction

    // one cycle of the given pixel against the phase timing, tick by tick
    task automatic check_cycle(int pixel, int start, int span, string label);
        logic [20:0] expected, seen;
        int t = 0, ramp_before, mismatches = 0, ramp_errors = 0;
        forever begin
            @(posedge ACQ);
            @(negedge clk);
            if (SELN[pixel] === 1'b0)
                break;
        end
        ramp_before = int'(ramp_code);
        while (!(t > 108 && ACQ) && t < 1000) begin
            seen = {RSTN, SELN, WR, ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP};
            apply_events(t, pixel);
            expected = {rstn_expected, seln_expected, wr_expected, acq_expected, az_expected,
                        ref_expected, ena_expected, rd_expected, crst_expected, conv_expected,
                        enk_expected, comp_expected};
            if (seen !== expected) begin
                if (mismatches < 4)
                    $display("  tick %0d: %b, expected %b", t, seen, expected);
                mismatches++;
            end
            if (int'(ramp_code) != expected_ramp(t, start, span, ramp_before))
                ramp_errors++;
            @(negedge clk);
            t++;
        end
        pass_check(mismatches == 0, $sformatf("%s: %0d ticks with phases off the timing", label, mismatches));
        pass_check(ramp_errors == 0, $sformatf("%s: %0d ticks with the ramp code off", label, ramp_errors));
        pass_check(t == 108 + span + 3, $sformatf("%s: cycle of %0d ticks, expected %0d", label, t, 108 + span + 3));
    endtask

    // Icarus gives $isunknown wrongly on vectors wider than 32 bits, so the
    // reduction is used instead
    function automatic bit outputs_unknown();
        return ^{RSTN, SELN, WR, ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP,
                 ramp_code, code, overflow, code_strobe, code_valid} === 1'bx;
    endfunction

    // every output known after reset and through one frame
    task automatic reset_test();
        int unknown = 0;
        rst_n = 1'b0;
        #(3 * PERIOD + 7);
        if (outputs_unknown())
            unknown++;
        rst_n = 1'b1;
        repeat (4 * 366 + 10) begin
            @(negedge clk);
            if (outputs_unknown())
                unknown++;
        end
        pass_check(unknown == 0, $sformatf("reset: %0d samples with an unknown output", unknown));
    endtask

    initial begin
        // reset
        reset_test();

        // phase timing, full ramp on pixel 2
        pixel_enable = 4'b1111;
        restart();
        check_cycle(1, 255, 255, "full timing");

        // end codes through the logic
        level = '{0, 1, 254, 255};
        restart();
        wait_latches(4);
        expect_latch(0, 1, 0, 0, "code 0");
        expect_latch(1, 2, 1, 0, "code 1");
        expect_latch(2, 3, 254, 0, "code 254");
        expect_latch(3, 4, 255, 0, "code 255");

        // latest EOC the fixed latency allows, 5 ns before the edge
        delay = PERIOD - 5.0;
        level = '{128, 3, 200, 0};
        restart();
        wait_latches(8);
        expect_latch(0, 1, 128, 0, "late EOC, code 128");
        expect_latch(1, 2, 3, 0, "late EOC, code 3");
        expect_latch(2, 3, 200, 0, "late EOC, code 200");
        expect_latch(3, 4, 0, 0, "late EOC, code 0");
        expect_latch(4, 1, 128, 0, "late EOC, second frame");
        delay = 20.0;

        // no EOC by the end of the ramp
        level = '{-1, 77, -1, 12};
        restart();
        wait_latches(4);
        expect_latch(0, 1, 0, 1, "overflow, pixel 1");
        expect_latch(1, 2, 77, 0, "overflow neighbour, pixel 2");
        expect_latch(2, 3, 0, 1, "overflow, pixel 3");
        expect_latch(3, 4, 12, 0, "overflow neighbour, pixel 4");

        // pixel 1 alone, windowed
        pixel_enable = 4'b0001;
        window_mode = 1'b1;
        window_start = 8'd140;
        window_ticks = 8'd24;
        restart();
        check_cycle(0, 140, 24, "window timing");
        level = '{130, -1, -1, -1};
        restart();
        wait_latches(2);
        expect_latch(0, 1, 130, 0, "window, mid code");
        expect_latch(1, 1, 130, 0, "window, repeat");
        level = '{116, -1, -1, -1};
        restart();
        wait_latches(1);
        expect_latch(0, 1, 116, 0, "window, last code");
        level = '{115, -1, -1, -1};
        restart();
        wait_latches(1);
        expect_latch(0, 1, 0, 1, "window, below the window");
        level = '{200, -1, -1, -1};
        restart();
        wait_latches(1);
        expect_latch(0, 1, 140, 0, "window, level above the start code");
        window_start = 8'd10;
        level = '{0, -1, -1, -1};
        restart();
        wait_latches(1);
        expect_latch(0, 1, 0, 0, "window reaching code 0");
        wait_latches(3);
        expect_latch(1, 1, 0, 0, "window, pixel 1 again");
        expect_latch(2, 1, 0, 0, "window, pixel 1 once more");

        // EOC pulse after CONV and before COMP must not be taken
        window_mode = 1'b0;
        glitch_in_conv = 1'b1;
        level = '{100, -1, -1, -1};
        restart();
        wait_latches(1);
        expect_latch(0, 1, 100, 0, "EOC pulse before COMP");
        glitch_in_conv = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "conv_ctrl testbench failed");
        $finish;
    end

endmodule
