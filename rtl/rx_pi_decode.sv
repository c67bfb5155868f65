// ------------------------------------------------------------------
// rx_pi_decode.sv  interpolator code to switch lines
// ------------------------------------------------------------------
module rx_pi_decode (
    input  logic [5:0]  code,
    output logic [15:0] sel,
    output logic        si,
    output logic        sq
);

    logic [1:0] quadrant;
    logic [3:0] step;

    assign quadrant = code[5:4];
    assign step     = code[3:0];

    // The I pair takes 16 - s cells in quadrants 0 and 2 and s in 1 and 3, always the
    // lowest lines.
    // Line 0 is always on in quadrants 0 and 2, and line 15 always off in 1 and 3.
    /* verilator lint_off CMPCONST */
    for (genvar k = 0; k < 16; k++) begin : lines
        assign sel[k] = quadrant[0] ? (step > 4'(k)) : (step <= 4'(15 - k));
    end
    /* verilator lint_on CMPCONST */

    assign si = quadrant[1] ^ quadrant[0];
    assign sq = quadrant[1];

endmodule
