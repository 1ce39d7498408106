`timescale 1ns / 1ps

// ramp DAC and buffer: each code step settles exponentially after a dead time
// the comparator reads the step as from, to and start, so it can solve for its crossing
module ramp_buffer_model (
    input  logic [7:0] code,
    input  real        dac_zero_v,
    input  real        dac_lsb_v,
    input  real        gain,
    input  real        offset_v,
    input  real        bow_v,
    input  real        dead_ns,
    input  real        tau_ns,
    output real        from_v,
    output real        to_v,
    output realtime    start
);

    // the line through the ends of the ramp's span, bowed by bow_v at its middle
    function automatic real level_of(input real code);
        real x;
        x = code / 256.0;
        return gain * (dac_zero_v + dac_lsb_v * code) + offset_v + 4.0 * bow_v * x * (1.0 - x);
    endfunction

    function automatic real settled(input logic [7:0] value);
        return level_of(real'(value));
    endfunction

    // the level now, for a step that may not have settled
    function automatic real level();
        if ($realtime <= start)
            return from_v;
        return to_v + (from_v - to_v) * $exp(-($realtime - start) / tau_ns);
    endfunction

    initial begin
        from_v = 0.0;
        to_v   = 0.0;
        start  = 0.0;
    end

    always @(code) begin
        from_v = level();
        to_v   = settled(code);
        start  = $realtime + dead_ns;
    end

endmodule
