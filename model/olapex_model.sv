`timescale 1ns / 1ps

// olapex element with its ramp buffer, as a real-number model
// parameters come from a file of "name value" lines and "cds_point drop_v y_v" lines,
// written by the model bench from block runs at one corner, named by PARAMS or +model=FILE
// the spread's sigmas are read for the benches that draw elements; the element itself
// takes its own shift and gain error from its mismatch inputs
module olapex_model #(
    parameter string PARAMS = ""
) (
    input  logic [3:0] RSTN,
    input  logic [3:0] SELN,
    input  logic       ACQ,
    input  logic       AZ,
    input  logic       REF,
    input  logic [3:0] WR,
    input  logic       ENA,
    input  logic       RD,
    input  logic       CRST,
    input  logic       CONV,
    input  logic       ENK,
    input  logic       COMP,
    input  logic [7:0] ramp_code,
    input  real        light_na [4],
    // this element's shift of its decision level and relative error of its CDS gain
    input  real        mismatch_v,
    input  real        mismatch_gain,
    // the element's ground against the ramp's, and the current it draws into that ground
    // from K1's auto-zero to the end of its conversion
    input  real        ground_v,
    output real        current_ua,
    output logic       EOC
);

    localparam int POINTS = 32;

    real c_pd_ff, v_reset, exposure_ns, window_ns, lead_ns;
    real drop_v [POINTS], y_v [POINTS];
    int  points = 0;
    real comp_offset_v, comp_delay_ns, comp_slope_ns;
    real dac_zero_v, dac_lsb_v, buf_gain, buf_offset_v, buf_bow_v, buf_dead_ns, buf_tau_ns;
    real offset_sigma_lsb, gain_sigma;
    real ground_sensitivity, current_az_ua, current_on_ua, current_off_ua;
    real lsb_v;

    real     stored_v, from_v, to_v;
    realtime start;

    // parameter file
    initial begin
        int    file, count;
        string line, name;
        real   value, second;
        int    seen;
        string path;
        path = PARAMS;
        if (path == "" && !$value$plusargs("model=%s", path))
            $fatal(1, "olapex_model: no parameter file, give PARAMS or +model=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "olapex_model: cannot read %s", path);
        seen = 0;
        while ($fgets(line, file)) begin
            count = $sscanf(line, "%s %f %f", name, value, second);
            if (count <= 0 || name.substr(0, 0) == "#")
                continue;
            if (name == "cds_point") begin
                if (count != 3 || points == POINTS)
                    $fatal(1, "olapex_model: %s: bad line: %s", path, line);
                drop_v[points] = value;
                y_v[points]    = second;
                points++;
                continue;
            end
            if (count != 2)
                $fatal(1, "olapex_model: %s: bad line: %s", path, line);
            seen++;
            if (name == "c_pd_ff")             c_pd_ff = value;
            else if (name == "v_reset")        v_reset = value;
            else if (name == "exposure_ns")    exposure_ns = value;
            else if (name == "window_ns")      window_ns = value;
            else if (name == "comp_offset_mv") comp_offset_v = 1e-3 * value;
            else if (name == "comp_delay_ns")  comp_delay_ns = value;
            else if (name == "comp_slope_ns")  comp_slope_ns = value;
            else if (name == "dac_zero_v")     dac_zero_v = value;
            else if (name == "dac_lsb_mv")     dac_lsb_v = 1e-3 * value;
            else if (name == "buf_gain")       buf_gain = value;
            else if (name == "buf_offset_mv")  buf_offset_v = 1e-3 * value;
            else if (name == "buf_bow_mv")     buf_bow_v = 1e-3 * value;
            else if (name == "buf_dead_ns")    buf_dead_ns = value;
            else if (name == "buf_tau_ns")     buf_tau_ns = value;
            else if (name == "offset_sigma_lsb") offset_sigma_lsb = value;
            else if (name == "gain_sigma")     gain_sigma = value;
            else if (name == "ground_sensitivity") ground_sensitivity = value;
            else if (name == "current_az_ua")  current_az_ua = value;
            else if (name == "current_on_ua")  current_on_ua = value;
            else if (name == "current_off_ua") current_off_ua = value;
            else
                $fatal(1, "olapex_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (seen != 20 || points < 2)
            $fatal(1, "olapex_model: %s holds %0d of 20 parameters and %0d table points", path, seen, points);
        for (int k = 1; k < points; k++)
            if (drop_v[k] <= drop_v[k - 1])
                $fatal(1, "olapex_model: %s: cds_point drops must rise", path);
        lsb_v   = dac_lsb_v * buf_gain;
        lead_ns = exposure_ns - window_ns;
    end

    genvar i;
    for (i = 0; i < 4; i++) begin : pixels
        pixel_model pixel (.rstn(RSTN[i]), .light_na(light_na[i]), .c_pd_ff, .v_reset);
    end

    cds_model #(.POINTS(POINTS)) cds (
        .SELN, .WR, .REF, .RD, .drop_v, .y_v, .points, .lead_ns, .gain(mismatch_gain), .stored_v
    );

    ramp_buffer_model buffer (
        .code(ramp_code), .dac_zero_v, .dac_lsb_v, .gain(buf_gain), .offset_v(buf_offset_v), .bow_v(buf_bow_v),
        .dead_ns(buf_dead_ns), .tau_ns(buf_tau_ns), .from_v, .to_v, .start
    );

    // ground: the decision follows the element's ground from the end of K1's auto-zero
    real ground_az = 0.0, ground_shift_v = 0.0;

    always @(negedge CRST)
        ground_az = ground_v;

    always @(ground_v or ground_az)
        ground_shift_v = ground_sensitivity * (ground_v - ground_az);

    always @(ENA or EOC or ENK or current_az_ua)
        if (ENA || !ENK)
            current_ua = current_az_ua;
        else if (EOC)
            current_ua = current_on_ua;
        else
            current_ua = current_off_ua;

    comparator_model comparator (
        .COMP, .stored_v, .offset_v(comp_offset_v + mismatch_v + ground_shift_v), .delay_ns(comp_delay_ns),
        .slope_ns(comp_slope_ns), .lsb_v, .from_v, .to_v, .start, .tau_ns(buf_tau_ns), .EOC
    );

endmodule
