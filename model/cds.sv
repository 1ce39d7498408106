`timescale 1ns / 1ps

// CDS stage: amplifier A with C and the selected C_S, as a transfer table
// the table maps the pixel's drop over the exposure to Y at the end of read-back
module cds_model #(
    parameter int POINTS = 32
) (
    input  logic [3:0] SELN,
    input  logic [3:0] WR,
    input  logic       REF,
    input  logic       RD,
    input  real        drop_v [POINTS],
    input  real        y_v [POINTS],
    input  int         points,
    input  real        lead_ns,
    input  real        gain,
    output real        stored_v
);

    real  first, held;
    logic integrating = 1'b0;
    int   pixel;

    // the selected pixel's level, ns before now
    function automatic real sample(input real ns);
        case (pixel)
            0: return olapex_model.pixels[0].pixel.level_before(ns);
            1: return olapex_model.pixels[1].pixel.level_before(ns);
            2: return olapex_model.pixels[2].pixel.level_before(ns);
            default: return olapex_model.pixels[3].pixel.level_before(ns);
        endcase
    endfunction

    // piecewise-linear transfer, extended along the end segments
    function automatic real transfer(input real drop);
        int k;
        k = 0;
        while (k < points - 2 && drop > drop_v[k + 1])
            k++;
        return y_v[k] + (y_v[k + 1] - y_v[k]) * (drop - drop_v[k]) / (drop_v[k + 1] - drop_v[k]);
    endfunction

    // C_S closes the loop of A when REF opens, and opens at the first WR fall after it
    // C_S takes charge from before REF's fall: the exposure that the block run measured
    // exceeds the window between the two edges by lead_ns
    always @(negedge REF) begin
        pixel = -1;
        for (int i = 0; i < 4; i++)
            if (!SELN[i])
                pixel = i;
        if (pixel >= 0) begin
            first       = sample(lead_ns);
            integrating = 1'b1;
        end
    end

    always @(negedge WR[0] or negedge WR[1] or negedge WR[2] or negedge WR[3])
        if (integrating) begin
            held        = transfer((1.0 + gain) * (first - sample(0.0)));
            integrating = 1'b0;
        end

    // bottom-plate sampling onto C when RD opens
    always @(negedge RD)
        stored_v = held;

endmodule
