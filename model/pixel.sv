`timescale 1ns / 1ps

// 3T pixel: the photocurrent discharges the photodiode from its reset level
// the follower's shift is common to both CDS samples, so the node's own level stands for COL
module pixel_model (
    input  logic rstn,
    input  real  light_na,
    input  real  c_pd_ff,
    input  real  v_reset
);

    real     charge_fc = 0.0;
    real     current_na = 0.0;
    realtime since = 0.0;

    // nA times ns is 1e-3 fC
    function automatic real charge_now();
        return rstn ? charge_fc + 1e-3 * current_na * ($realtime - since) : 0.0;
    endfunction

    function automatic real level();
        return v_reset - charge_now() / c_pd_ff;
    endfunction

    // the level ns earlier, for a photocurrent that has not changed since
    function automatic real level_before(input real ns);
        return level() + 1e-3 * current_na * ns / c_pd_ff;
    endfunction

    always @(rstn or light_na) begin
        charge_fc  = charge_now();
        current_na = light_na;
        since      = $realtime;
    end

endmodule
