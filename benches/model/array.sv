`timescale 1ns / 1ps

// a row of elements on one ground rail, tapped at element 0's end, each segment between
// neighbours R ohms; half the row dark and half bright, one full-ramp conversion on pixel 1
// for each resistance and arrangement
module model_array #(
    parameter int ELEMENTS = 128
);

    localparam real PERIOD = 50.0;
    localparam int  STEPS = 12;

    // segment resistances of the sweep, in ohms
    function automatic real sweep(input int step);
        case (step)
            0:       return 0.0;
            1:       return 0.001;
            2:       return 0.002;
            3:       return 0.005;
            4:       return 0.01;
            5:       return 0.02;
            6:       return 0.05;
            7:       return 0.1;
            8:       return 0.2;
            9:       return 0.5;
            10:      return 1.0;
            default: return 2.0;
        endcase
    endfunction

    logic clk = 1'b0, rst_n = 1'b0;
    initial begin
        #0.7;
        forever #(PERIOD / 2) clk = ~clk;
    end
    initial #141 rst_n = 1'b1;

    logic [ELEMENTS-1:0] eoc, strobe, lost;
    logic [7:0]          code [ELEMENTS];

    real light [ELEMENTS];
    real current [ELEMENTS];
    real ground [ELEMENTS];
    real resistance = 0.0;

    logic [3:0] RSTN, SELN, WR;
    logic       ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP;
    logic [7:0] ramp_code;
    logic [3:0] RSTN_d, SELN_d, WR_d;
    logic       ACQ_d, AZ_d, REF_d, ENA_d, RD_d, CRST_d, CONV_d, ENK_d, COMP_d;
    logic [7:0] ramp_code_d;

    // the logic's outputs reach the elements 2 ns after each clock edge, as in the cosimulation
    assign #2 {RSTN_d, SELN_d, WR_d, ACQ_d, AZ_d, REF_d, ENA_d, RD_d, CRST_d, CONV_d, ENK_d, COMP_d, ramp_code_d} =
        {RSTN, SELN, WR, ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP, ramp_code};

    event rail_changed;

    genvar k;
    for (k = 0; k < ELEMENTS; k++) begin : row
        logic [3:0][7:0] codes;
        logic [3:0]      overflow, code_strobe, code_valid;
        real             light_na [4] = '{0.0, 0.0, 0.0, 0.0};
        real             drawn_ua;
        real             excursion_v, shift_v;

        // element 0's logic drives the phases and the ramp for the whole row; every element's
        // own logic latches its code
        if (k == 0) begin : sequencer
            conv_ctrl control (
                .clk, .rst_n, .eoc(eoc[k]), .pixel_enable(4'b0001), .window_mode(1'b0), .window_start(8'd255),
                .window_ticks(8'd255), .RSTN, .SELN, .ACQ, .AZ, .REF, .WR, .ENA, .RD, .CRST, .CONV, .ENK, .COMP,
                .ramp_code, .code(codes), .overflow, .code_strobe, .code_valid
            );
        end else begin : latch
            conv_ctrl control (
                .clk, .rst_n, .eoc(eoc[k]), .pixel_enable(4'b0001), .window_mode(1'b0), .window_start(8'd255),
                .window_ticks(8'd255), .RSTN(), .SELN(), .ACQ(), .AZ(), .REF(), .WR(), .ENA(), .RD(), .CRST(), .CONV(),
                .ENK(), .COMP(), .ramp_code(), .code(codes), .overflow, .code_strobe, .code_valid
            );
        end

        olapex_model #(.PARAMS("")) element (
            .RSTN(RSTN_d), .SELN(SELN_d), .ACQ(ACQ_d), .AZ(AZ_d), .REF(REF_d), .WR(WR_d), .ENA(ENA_d),
            .RD(RD_d), .CRST(CRST_d), .CONV(CONV_d), .ENK(ENK_d), .COMP(COMP_d), .ramp_code(ramp_code_d),
            .light_na, .mismatch_v(0.0), .mismatch_gain(0.0), .ground_v(ground[k]), .current_ua(drawn_ua),
            .EOC(eoc[k])
        );

        always @(light[k])
            light_na[0] = light[k];

        always @(drawn_ua) begin
            current[k] = drawn_ua;
            -> rail_changed;
        end

        // the ground excursion since auto-zero and the shift it gives, from K1's auto-zero up to
        // the ramp's crossing, or to the end of the ramp where there is none; later changes,
        // such as the element's own latch-off, no longer move the decision
        logic converting = 1'b0;

        always @(negedge element.CRST)
            converting = 1'b1;

        always @(negedge element.COMP)
            converting = 1'b0;

        always @(element.ground_v or element.ground_az or element.ground_shift_v or converting)
            if (converting && eoc[k] && element.comparator.crossing_at > $realtime) begin
                excursion_v = element.ground_v - element.ground_az;
                shift_v     = element.ground_shift_v;
            end

        assign code[k]   = codes[0];
        assign strobe[k] = code_strobe[0];
        assign lost[k]   = overflow[0];
    end

    // rail voltages: segment m carries the current of elements m and beyond
    always @(rail_changed) begin
        real carried, level;
        carried = 0.0;
        level   = 0.0;
        for (int m = ELEMENTS - 1; m >= 0; m--)
            carried += current[m];
        for (int m = 0; m < ELEMENTS; m++) begin
            level += resistance * carried * 1e-6;
            ground[m] = level;
            carried -= current[m];
        end
    end

    // every element's code of one conversion; each element strobes its own code soon after its
    // decision, and the last one near the end of the ramp
    task automatic await_codes();
        logic [ELEMENTS-1:0] seen;
        int limit;
        seen  = '0;
        limit = 2000;
        do begin
            @(negedge clk);
            seen |= strobe;
            if (--limit == 0)
                $fatal(1, "model_array: %0d of %0d codes latched in 2000 cycles", $countones(seen), ELEMENTS);
        end while (seen != '1);
    endtask

    // the row half dark and half bright, with the bright half at the far end or at the tap
    task automatic arrange(input int bright_far, input real dark_na, input real bright_na);
        for (int m = 0; m < ELEMENTS; m++)
            light[m] = ((m >= ELEMENTS / 2) == (bright_far != 0)) ? bright_na : dark_na;
    endtask

    initial begin
        string path;
        int    file;
        real   dark_na, bright_na;
        if (!$value$plusargs("out=%s", path) || !$value$plusargs("dark=%f", dark_na)
            || !$value$plusargs("bright=%f", bright_na))
            $fatal(1, "model_array: +out=FILE +dark=NA +bright=NA are needed");
        for (int m = 0; m < ELEMENTS; m++) begin
            current[m] = 0.0;
            ground[m]  = 0.0;
        end
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_array: cannot write %s", path);
        $fdisplay(file, "# %0d elements, ground tapped at element 0's end; dark %.4f nA, bright %.4f nA", ELEMENTS, dark_na,
                  bright_na);
        $fdisplay(file, "# resistance (ohm), bright half far (1) or at the tap (0), element, photocurrent (nA), code, overflow, level shift (LSB), ground excursion (mV)");

        // each arrangement and resistance is set once the last element has latched its code, so
        // before the next cycle's pixels leave reset; the first cycle only settles the logic
        arrange(1, dark_na, bright_na);
        await_codes();
        for (int far = 1; far >= 0; far--)
            for (int step = 0; step < STEPS; step++) begin
                arrange(far, dark_na, bright_na);
                resistance = sweep(step);
                -> rail_changed;
                await_codes();
                for (int m = 0; m < ELEMENTS; m++)
                    $fdisplay(file, "%.4f %0d %0d %.4f %0d %0d %.5f %.5f", resistance, far, m, light[m], code[m], lost[m],
                              read_shift(m) / element_lsb(), 1e3 * read_excursion(m));
            end
        $fclose(file);
        $finish;
    end

    // per-element values through the generate scope, which takes only constant indices
    real shifts [ELEMENTS], excursions [ELEMENTS];
    for (k = 0; k < ELEMENTS; k++) begin : taps
        always @(row[k].shift_v or row[k].excursion_v) begin
            shifts[k]     = row[k].shift_v;
            excursions[k] = row[k].excursion_v;
        end
    end

    function automatic real read_shift(input int m);
        return shifts[m];
    endfunction

    function automatic real read_excursion(input int m);
        return excursions[m];
    endfunction

    function automatic real element_lsb();
        return row[0].element.dac_lsb_v;
    endfunction

endmodule
