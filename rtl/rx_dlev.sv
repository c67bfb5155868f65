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
    logic       rise;
    logic       fall;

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
    assign rise = up && (!fine || tally == 4'sd7);
    assign fall = down && (!fine || tally == -4'sd7);

    // The decision is registered and applied a cycle later. At the top of range 0 the
    // code moves to range 1 at about the same level.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            up    <= 1'b0;
            down  <= 1'b0;
            tally <= '0;
            code  <= START;
            range <= 1'b0;
        end else if (load) begin
            up    <= 1'b0;
            down  <= 1'b0;
            tally <= '0;
            code  <= START;
            range <= half;
        end else begin
            up   <= enable && more;
            down <= enable && fewer;
            if (!fine || rise || fall)
                tally <= '0;
            else if (up)
                tally <= tally + 1'b1;
            else if (down)
                tally <= tally - 1'b1;

            if (rise) begin
                if (code != 6'd63)
                    code <= code + 1'b1;
                else if (!range) begin
                    code  <= 6'd32;
                    range <= 1'b1;
                end
            end else if (fall && code != 6'd0) begin
                code <= code - 1'b1;
            end
        end

endmodule
