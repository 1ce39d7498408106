`timescale 1ns / 1ps

// comparator K1, K2 with latch-off: a threshold above the stored level and a delay that
// falls with the overdrive, delay = delay_ns + slope_ns * ln(0.5 LSB / overdrive)
module comparator_model (
    input  logic    COMP,
    input  real     stored_v,
    input  real     offset_v,
    input  real     delay_ns,
    input  real     slope_ns,
    input  real     lsb_v,
    input  real     from_v,
    input  real     to_v,
    input  realtime start,
    input  real     tau_ns,
    output logic    EOC
);

    localparam realtime NEVER = 1e30;

    realtime armed_at, decide_at = NEVER, crossing_at = NEVER, crossing;
    event    rescheduled;

    function automatic real threshold();
        return stored_v + offset_v;
    endfunction

    // the settled ramp reaches the threshold, no sooner than earliest, then the comparator
    // takes its delay; the crossing is left in crossing
    function automatic realtime decision(input realtime earliest);
        real delay, overdrive;
        overdrive = threshold() - to_v;
        crossing  = NEVER;
        if (overdrive <= 0.0)
            return NEVER;
        if (from_v <= threshold())
            crossing = start;
        else
            crossing = start + tau_ns * $ln((from_v - to_v) / overdrive);
        if (crossing < earliest)
            crossing = earliest;
        delay = delay_ns + slope_ns * $ln(0.5 * lsb_v / overdrive);
        return crossing + (delay > 0.0 ? delay : 0.0);
    endfunction

    always @(posedge COMP) begin
        armed_at    = $realtime;
        decide_at   = decision(armed_at);
        crossing_at = crossing;
        -> rescheduled;
    end

    // each ramp step may bring the decision forward, never back
    always @(start)
        if (COMP && EOC) begin
            realtime candidate;
            candidate = decision(armed_at);
            if (candidate < decide_at) begin
                decide_at   = candidate;
                crossing_at = crossing;
                -> rescheduled;
            end
        end

    // a threshold that moves during the conversion, with the element's ground, moves the
    // decision as long as the ramp has not crossed it yet
    always @(offset_v)
        if (COMP && EOC && crossing_at > $realtime) begin
            decide_at   = decision($realtime);
            crossing_at = crossing;
            -> rescheduled;
        end

    always @(negedge COMP) begin
        decide_at   = NEVER;
        crossing_at = NEVER;
        EOC         = 1'b1;
        -> rescheduled;
    end

    initial begin
        EOC = 1'b1;
        forever begin
            if (decide_at < NEVER) begin
                fork : waiting
                    #(decide_at - $realtime) EOC = 1'b0;
                    @(rescheduled);
                join_any
                disable waiting;
                if (!EOC)
                    decide_at = NEVER;
            end else
                @(rescheduled);
        end
    end

endmodule
