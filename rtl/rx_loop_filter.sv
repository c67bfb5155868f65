// ------------------------------------------------------------------
// rx_loop_filter.sv  second-order loop filter and phase register
// ------------------------------------------------------------------
module rx_loop_filter #(
    parameter int KI_SHIFT = 7          // frequency unit 2^-KI_SHIFT code, 6 to 10
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       run,
    input  logic                       early,
    input  logic                       late,
    input  logic                       half,
    input  logic                       fine,
    input  logic                       clear_frequency,
    output logic [5:0]                 code,
    output logic [7:0]                 fraction,
    output logic signed [KI_SHIFT-1:0] frequency
);

    // ------------------------------------------------------------------ gains
    // Proportional steps in half codes, integral steps in frequency units.
    localparam logic signed [2:0] KP_FULL      = 3'sd1;   // 1/2 code
    localparam logic signed [2:0] KP_HALF      = 3'sd2;   // 1 code
    localparam logic [2:0]        KI_COARSE    = 3'd1;
    localparam logic [2:0]        KI_FINE      = 3'd1;    // tracking, early vote
    localparam logic [2:0]        KI_FINE_LATE = 3'd2;    // tracking, late vote

    localparam int LOW = KI_SHIFT - 1;

    // ------------------------------------------------------------------ gear
    // The tracking gear (fine) applies at full rate only. It moves 1/4 code for an early
    // vote and 1/2 code for a late one, and the integral path weights them the same way.
    // The loop then settles where two early votes come for each late one, ahead of the
    // Mueller-Muller zero, which sits late in the eye.
    logic              quartered;
    logic signed [2:0] proportional;
    logic [2:0]        ki_early, ki_late;

    assign quartered    = fine && !half;
    assign proportional = half ? KP_HALF : KP_FULL;
    assign ki_early     = quartered ? KI_FINE : KI_COARSE;
    assign ki_late      = quartered ? KI_FINE_LATE : KI_COARSE;

    // ------------------------------------------------------------------ phase register
    // The phase is split into the code with its half-code bit (phase_high) and the finer
    // fraction (phase_low, itself in two parts with a registered carry). The low part's
    // carry, the frequency's sign and the proportional step are summed a cycle ahead for
    // each vote, so the high part's recurrence is one 7-bit add and the vote, which
    // arrives late, only selects among three sums.
    logic [6:0]        phase_high;
    logic [LOW-1:0]    phase_low;
    logic              quarter;
    logic              carry_low;
    logic              carry;
    logic signed [2:0] base;
    logic signed [2:0] step;
    logic signed [2:0] step_early;
    logic signed [2:0] step_late;
    logic [4:0]        upper_up;
    logic [4:0]        upper_down;
    (* keep *) logic [6:0] sum_hold;
    (* keep *) logic [6:0] sum_early;
    (* keep *) logic [6:0] sum_late;
    logic              early_stays;
    logic              early_vote;
    logic              late_vote;
    logic              frequency_carry;
    logic              frequency_borrow;
    logic              at_top;
    logic              at_bottom;
    logic [4:0]        count_up;
    logic [4:0]        count_down;
    logic [6:0]        fraction_low;

    assign base      = 3'(carry) - 3'(frequency[KI_SHIFT-1]);
    assign at_top    = frequency[KI_SHIFT-1 -: 2] == 2'b01;
    assign at_bottom = frequency[KI_SHIFT-1 -: 2] == 2'b10;

    // A step lies within -3 to +3 half codes. Its low two bits are added alone, and
    // the carry with its sign picks the upper five bits of the phase, less one, as they
    // are or plus one, which are formed once for all three sums.
    function automatic logic [6:0] advanced(logic [6:0] phase, logic [2:0] delta,
                                            logic [4:0] up, logic [4:0] down);
        logic [2:0] low;
        low = {1'b0, phase[1:0]} + {1'b0, delta[1:0]};
        case ({delta[2], low[2]})
            2'b01:   return {up, low[1:0]};
            2'b10:   return {down, low[1:0]};
            default: return {phase[6:2], low[1:0]};
        endcase
    endfunction

    assign upper_up   = phase_high[6:2] + 5'd1;
    assign upper_down = phase_high[6:2] - 5'd1;
    assign sum_hold   = advanced(phase_high, step, upper_up, upper_down);
    assign sum_early  = advanced(phase_high, step_early, upper_up, upper_down);
    assign sum_late   = advanced(phase_high, step_late, upper_up, upper_down);

    // The quarter-code bit of the early step is kept in its own register rather than in
    // the add, which would cost a bit of carry in the recurrence. An early vote in the
    // tracking gear toggles it and takes the half-code step only when it was set, so it
    // selects between two sums that are already formed.
    assign early_stays = quartered && !quarter;

    // frequency steps of the registered vote, added to the low four bits
    assign count_up   = {1'b0, frequency[3:0]} + 5'(ki_early);
    assign count_down = {1'b0, frequency[3:0]} - 5'(ki_late);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase_high       <= '0;
            phase_low        <= '0;
            quarter          <= 1'b0;
            carry_low        <= 1'b0;
            carry            <= 1'b0;
            step             <= '0;
            step_early       <= KP_FULL;
            step_late        <= -KP_FULL;
            early_vote       <= 1'b0;
            late_vote        <= 1'b0;
            frequency        <= '0;
            frequency_carry  <= 1'b0;
            frequency_borrow <= 1'b0;
        end else if (clear_frequency) begin
            carry_low        <= 1'b0;
            carry            <= 1'b0;
            step             <= '0;
            step_early       <= proportional;
            step_late        <= -proportional;
            early_vote       <= 1'b0;
            late_vote        <= 1'b0;
            frequency        <= '0;
            frequency_carry  <= 1'b0;
            frequency_borrow <= 1'b0;
        end else if (run) begin
            {carry_low, phase_low[3:0]}  <= {1'b0, phase_low[3:0]} + {1'b0, frequency[3:0]};
            {carry, phase_low[LOW-1:4]}  <= {1'b0, phase_low[LOW-1:4]} + {1'b0, frequency[LOW-1:4]}
                                          + (LOW - 3)'(carry_low);
            step                         <= base;
            step_early                   <= base + proportional;
            step_late                    <= base - proportional;

            if (early && early_stays) phase_high <= sum_hold;
            else if (early)           phase_high <= sum_early;
            else if (late)            phase_high <= sum_late;
            else                      phase_high <= sum_hold;
            if (early && quartered)
                quarter <= !quarter;

            // Integral path a cycle behind, held at 1/4 code a cycle where the top two
            // bits differ. The low four bits count and pass their carry or borrow to the
            // upper bits a cycle later, so for that cycle the frequency is up to 1/16
            // code a cycle off.
            early_vote       <= early;
            late_vote        <= late;
            frequency_carry  <= 1'b0;
            frequency_borrow <= 1'b0;
            if (early_vote && !at_top) begin
                frequency[3:0]  <= count_up[3:0];
                frequency_carry <= count_up[4];
            end else if (late_vote && !at_bottom) begin
                frequency[3:0]   <= count_down[3:0];
                frequency_borrow <= count_down[4];
            end
            if (frequency_carry)
                frequency[KI_SHIFT-1:4] <= frequency[KI_SHIFT-1:4] + 1'b1;
            else if (frequency_borrow)
                frequency[KI_SHIFT-1:4] <= frequency[KI_SHIFT-1:4] - 1'b1;
        end

    // the top seven bits of the finer fraction, padded with zeros below 8 bits
    assign fraction_low = 7'((16'(phase_low) << (16 - LOW)) >> 9);
    assign fraction     = {phase_high[0], fraction_low};
    assign code         = phase_high[6:1];

endmodule
