// ------------------------------------------------------------------
// rx_dlev.sv  sign-LMS data level with range bit
// ------------------------------------------------------------------
module rx_dlev #(
    parameter logic [5:0] START = 6'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       half,
    input  logic       fine,
    input  logic       enable,
    input  logic [3:0] decided,
    input  logic [3:0] error,
    output logic [5:0] code,
    output logic       range
);

    logic [3:0] plus;
    logic [3:0] minus;
    logic       a_plus2, a_plus1, a_zero, a_minus1, a_minus2;
    logic       b_plus2, b_plus1, b_zero, b_minus1, b_minus2;
    logic       more, fewer;
    logic       up;
    logic       down;
    logic signed [3:0] tally;

    // On even bits decided 1, e = 1 counts up and e = 0 down. The sign of the sum is
    // taken over two pair sums, as in the phase detector.
    assign plus  = decided & error;
    assign minus = decided & ~error;

    assign a_plus2  = plus[0] && plus[1];
    assign a_minus2 = minus[0] && minus[1];
    assign a_plus1  = (plus[0] && !decided[1]) || (plus[1] && !decided[0]);
    assign a_minus1 = (minus[0] && !decided[1]) || (minus[1] && !decided[0]);
    assign a_zero   = !(a_plus2 || a_plus1 || a_minus1 || a_minus2);

    assign b_plus2  = plus[2] && plus[3];
    assign b_minus2 = minus[2] && minus[3];
    assign b_plus1  = (plus[2] && !decided[3]) || (plus[3] && !decided[2]);
    assign b_minus1 = (minus[2] && !decided[3]) || (minus[3] && !decided[2]);
    assign b_zero   = !(b_plus2 || b_plus1 || b_minus1 || b_minus2);

    assign more  = (a_plus2 && !b_minus2) || (a_plus1 && (b_zero || b_plus1 || b_plus2))
                || (a_zero && (b_plus1 || b_plus2)) || (a_minus1 && b_plus2);
    assign fewer = (a_minus2 && !b_plus2) || (a_minus1 && (b_zero || b_minus1 || b_minus2))
                || (a_zero && (b_minus1 || b_minus2)) || (a_plus1 && b_minus2);

    // While tracking, the level moves one code only after a net 8 decisions the same way.
    // A level that steps on every word shifts the phase detector's zero with it, and
    // the loop then hunts over several codes.
    logic              rise_fine, fall_fine;
    logic              rise, fall;
    logic              tally_top, tally_bottom;
    logic signed [3:0] tally_fine;
    logic [6:0]        raised, lowered;
    logic              top, bottom;

    // tally_top and tally_bottom mark a tally of +7 and -7, kept beside it
    assign rise_fine = up && tally_top;
    assign fall_fine = down && tally_bottom;
    assign rise      = fine ? rise_fine : up;
    assign fall      = fine ? fall_fine : down;

    // The next levels are formed from the registers alone, with flags for code 63 (top)
    // and code 0 (bottom) kept beside the code rather than compared. At the top of range 0
    // the code moves to range 1 at about the same level.
    assign raised  = !top  ? {range, code + 6'd1}
                   : range ? {1'b1, code}
                           : {1'b1, 6'd32};
    assign lowered = {range, bottom ? code : code - 6'd1};

    assign tally_fine = (rise_fine || fall_fine) ? 4'sd0
                      : up                       ? tally + 4'sd1
                      : down                     ? tally - 4'sd1
                                                 : tally;

    // the decision is registered and applied a cycle later
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            up           <= 1'b0;
            down         <= 1'b0;
            tally        <= '0;
            tally_top    <= 1'b0;
            tally_bottom <= 1'b0;
            code   <= START;
            range  <= 1'b0;
            top    <= START == 6'd63;
            bottom <= START == 6'd0;
        end else if (load) begin
            up           <= 1'b0;
            down         <= 1'b0;
            tally        <= '0;
            tally_top    <= 1'b0;
            tally_bottom <= 1'b0;
            code   <= START;
            range  <= half;
            top    <= START == 6'd63;
            bottom <= START == 6'd0;
        end else begin
            up    <= enable && more;
            down  <= enable && fewer;
            tally        <= fine ? tally_fine : 4'sd0;
            tally_top    <= fine && ((up && tally == 4'sd6) || (!up && !down && tally_top));
            tally_bottom <= fine && ((down && tally == -4'sd6) || (!up && !down && tally_bottom));
            if (rise) begin
                {range, code} <= raised;
                top           <= code == 6'd62 || (top && range);
                bottom        <= 1'b0;
            end else if (fall) begin
                {range, code} <= lowered;
                top           <= 1'b0;
                bottom        <= code == 6'd1 || bottom;
            end
        end

endmodule
