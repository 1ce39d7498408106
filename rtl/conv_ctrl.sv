module conv_ctrl #(
    // event ticks from the start of a pixel's cycle
    parameter int RESET_END = 10,
    parameter int AZ_END    = 12,
    parameter int REF_END   = 13,
    parameter int HOLD      = 94,
    parameter int ACQ_END   = 95,
    parameter int READ      = 96,
    parameter int CRST_END  = 105,
    parameter int RD_END    = 106,
    parameter int CONVERT   = 107,
    parameter int TAIL      = 3
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            eoc,

    input  logic [3:0]      pixel_enable,
    input  logic            window_mode,
    input  logic [7:0]      window_start,
    input  logic [7:0]      window_ticks,

    // bit i of a per-pixel bus is pixel i + 1
    output logic [3:0]      RSTN,
    output logic [3:0]      SELN,
    output logic            ACQ,
    output logic            AZ,
    output logic            REF,
    output logic [3:0]      WR,
    output logic            ENA,
    output logic            RD,
    output logic            CRST,
    output logic            CONV,
    output logic            ENK,
    output logic            COMP,
    output logic [7:0]      ramp_code,

    output logic [3:0][7:0] code,
    output logic [3:0]      overflow,
    output logic [3:0]      code_strobe,
    output logic [3:0]      code_valid
);

    localparam int COMPARE = CONVERT + 1;

    // a crossing seen at tick k reaches eoc_sync[1] at k + 2, so the count
    // read then is two codes below the code shown at the crossing
    localparam int LATENCY = 2;

    logic              running, next_running;
    logic [1:0]        pixel, next_pixel, following;
    logic [8:0]        tick, next_tick;
    logic [7:0]        length;
    logic [3:0]        selected;
    logic              last_tick, cycle_end;

    logic signed [9:0] count;
    logic [2:0]        eoc_sync;
    logic              taken, armed, take, missed;
    logic [7:0]        latched;

    // round-robin search for the next enabled pixel
    function automatic logic [1:0] next_enabled(input logic [1:0] from, input logic [3:0] enable);
        logic [1:0] candidate;
        next_enabled = from;
        for (int step = 4; step >= 1; step--) begin
            candidate = from + 2'(step);
            if (enable[candidate])
                next_enabled = candidate;
        end
    endfunction

    // the top end needs no clamp, since a taken count is at most the start code minus the latency
    function automatic logic [7:0] saturate(input logic signed [10:0] value);
        saturate = value < 0 ? 8'd0 : value[7:0];
    endfunction

    // sequencer
    assign following = next_enabled(running ? pixel : 2'd3, pixel_enable);
    assign last_tick = running && (int'(tick) == COMPARE + int'(length) + TAIL - 1);
    assign cycle_end = !running || last_tick;

    always_comb begin
        if (cycle_end) begin
            next_running = |pixel_enable;
            next_pixel   = following;
            next_tick    = '0;
        end else begin
            next_running = running;
            next_pixel   = pixel;
            next_tick    = tick + 9'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            pixel   <= '0;
            tick    <= '0;
        end else begin
            running <= next_running;
            pixel   <= next_pixel;
            tick    <= next_tick;
        end
    end

    // phases, registered from the next state so that no decode glitch reaches the element
    assign selected = next_running ? 4'(1 << next_pixel) : 4'b0000;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            RSTN <= 4'b0000;
            SELN <= 4'b1111;
            WR   <= 4'b0000;
            {ACQ, AZ, REF, ENA, RD, CRST, CONV, ENK, COMP} <= '0;
        end else begin
            // pixels outside their own cycle are held in reset
            RSTN <= selected & {4{int'(next_tick) >= RESET_END}};
            SELN <= ~(selected & {4{int'(next_tick) < ACQ_END}});
            WR   <= selected & {4{int'(next_tick) < HOLD
                                   || (int'(next_tick) >= READ && int'(next_tick) < CONVERT)}};
            ACQ  <= next_running && int'(next_tick) < ACQ_END;
            AZ   <= next_running && int'(next_tick) < AZ_END;
            REF  <= next_running && int'(next_tick) < REF_END;
            ENA  <= next_running && int'(next_tick) < CONVERT;
            RD   <= next_running && int'(next_tick) >= READ && int'(next_tick) < RD_END;
            CRST <= next_running && int'(next_tick) >= READ && int'(next_tick) < CRST_END;
            ENK  <= next_running && int'(next_tick) >= READ;
            CONV <= next_running && int'(next_tick) >= CONVERT;
            COMP <= next_running && int'(next_tick) >= COMPARE;
        end
    end

    // ramp code and down-counter
    // count runs on below the window's last code through the tail, so that
    // a late crossing still gets its latency added back before saturation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ramp_code <= '0;
            length    <= '0;
            count     <= '0;
        end else if (next_running && int'(next_tick) == READ) begin
            ramp_code <= window_mode ? window_start : 8'd255;
            length    <= window_mode ? window_ticks : 8'd255;
            count     <= window_mode ? 10'(window_start) : 10'd255;
        end else if (next_running && int'(next_tick) > COMPARE) begin
            count <= count - 10'sd1;
            if (int'(next_tick) <= COMPARE + int'(length) && ramp_code != 0)
                ramp_code <= ramp_code - 8'd1;
        end
    end

    // end-of-conversion synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            eoc_sync <= 3'b111;
        else
            eoc_sync <= {eoc_sync[1:0], eoc};
    end

    // a fall is taken only if EOC was sampled after COMP rose
    assign armed  = running && !taken && int'(tick) >= COMPARE + LATENCY;
    assign take   = armed && eoc_sync[2] && !eoc_sync[1];
    assign missed = last_tick && !taken && !take;
    assign latched = saturate(11'(count) + 11'(LATENCY));

    // code registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            taken       <= 1'b0;
            code        <= '0;
            overflow    <= '0;
            code_strobe <= '0;
            code_valid  <= '0;
        end else begin
            code_strobe <= '0;
            if (take || missed) begin
                code[pixel]        <= take ? latched : 8'd0;
                overflow[pixel]    <= missed;
                code_strobe[pixel] <= 1'b1;
                code_valid[pixel]  <= 1'b1;
            end
            if (cycle_end)
                taken <= 1'b0;
            else if (take)
                taken <= 1'b1;
        end
    end

endmodule
