// ------------------------------------------------------------------
// rx_phase_detect.sv  Mueller-Muller vote on even bits
// ------------------------------------------------------------------
module rx_phase_detect (
    input  logic       clk,
    input  logic [7:0] data,
    input  logic [3:0] error,
    output logic       early,
    output logic       late
);

    // ------------------------------------------------------------------ capture
    // The detector takes its own copy of the deserialiser's word, launched on the falling
    // edge, and forms the neighbours' difference and the error's difference from the bit
    // before ahead of its registers, because the capture has slack and the vote does not.
    // The copy has no reset, since nothing it feeds leaves reset before it is loaded.
    logic       last;
    logic [3:0] decided;
    logic [3:0] changed;
    logic [3:0] against;
    logic [3:0] earlier;

    assign earlier = {data[5], data[3], data[1], last};

    always_ff @(posedge clk) begin
        last    <= data[7];
        decided <= {data[6], data[4], data[2], data[0]};
        changed <= earlier ^ {data[7], data[5], data[3], data[1]};
        against <= error ^ earlier;
    end

    // ------------------------------------------------------------------ vote
    // Term k is e (d[2k-1] - d[2k+1]) / 2 for an even bit decided 1. It is +1 when e
    // equals the bit before, -1 when it equals the bit after, and 0 with no transition.
    logic [3:0] active;
    logic [3:0] plus;
    logic [3:0] minus;
    logic       a_plus2, a_plus1, a_zero, a_minus1, a_minus2;
    logic       b_plus2, b_plus1, b_zero, b_minus1, b_minus2;

    assign active = decided & changed;
    assign plus   = active & ~against;
    assign minus  = active & against;

    // The sum's sign is written out over two pair sums to keep this path shallow,
    // because it sits in front of the vote register.
    assign a_plus2  = plus[0] && plus[1];
    assign a_minus2 = minus[0] && minus[1];
    assign a_plus1  = (plus[0] && !active[1]) || (plus[1] && !active[0]);
    assign a_minus1 = (minus[0] && !active[1]) || (minus[1] && !active[0]);
    assign a_zero   = !(a_plus2 || a_plus1 || a_minus1 || a_minus2);

    assign b_plus2  = plus[2] && plus[3];
    assign b_minus2 = minus[2] && minus[3];
    assign b_plus1  = (plus[2] && !active[3]) || (plus[3] && !active[2]);
    assign b_minus1 = (minus[2] && !active[3]) || (minus[3] && !active[2]);
    assign b_zero   = !(b_plus2 || b_plus1 || b_minus1 || b_minus2);

    assign early = (a_plus2 && !b_minus2) || (a_plus1 && (b_zero || b_plus1 || b_plus2))
                || (a_zero && (b_plus1 || b_plus2)) || (a_minus1 && b_plus2);
    assign late  = (a_minus2 && !b_plus2) || (a_minus1 && (b_zero || b_minus1 || b_minus2))
                || (a_zero && (b_minus1 || b_minus2)) || (a_plus1 && b_minus2);

endmodule
