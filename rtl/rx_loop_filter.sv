// ------------------------------------------------------------------
// rx_loop_filter.sv  second-order loop filter and phase register
// ------------------------------------------------------------------
module rx_loop_filter #(
    parameter int KI_SHIFT = 7          // frequency unit 2^-KI_SHIFT code, 7 to 10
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
    // Integral steps in frequency units. The proportional steps are selected further down.
    localparam logic [3:0] KI_COARSE         = 4'd1;
    localparam logic [3:0] KI_FINE_EARLY     = 4'd1;
    localparam logic [3:0] KI_FINE_LATE      = 4'd2;
    localparam logic [3:0] KI_HALF_FINE      = 4'd3;
    localparam logic [3:0] KI_HALF_FINE_LATE = 4'd6;

    localparam int LOW = KI_SHIFT - 1;

    // ------------------------------------------------------------------ gear
    // The tracking gear (fine) weights a late vote twice as much as an early one in the
    // integral path, and at full rate in the proportional path too (1/4 and 1/2 code), so
    // the loop settles ahead of the Mueller-Muller zero, which sits late in the eye. Its
    // step at half speed is 3/4 code, the smallest quarter step that slews the 1.6e6 UI/s
    // of 1 UIpp at 500 kHz (2.0e6 UI/s at 0.68 votes a cycle), because a larger step hunts
    // further. The acquiring gear steps 1/2 code at full rate and 1 code at half speed.
    logic [3:0] ki_early, ki_late;

    always_comb
        case ({half, fine})
            2'b01:   {ki_early, ki_late} = {KI_FINE_EARLY, KI_FINE_LATE};
            2'b11:   {ki_early, ki_late} = {KI_HALF_FINE, KI_HALF_FINE_LATE};
            default: {ki_early, ki_late} = {KI_COARSE, KI_COARSE};
        endcase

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
    logic              quarter_next;
    logic              early_stays;
    logic signed [2:0] step;
    logic signed [2:0] step_early;
    logic signed [2:0] step_late;
    logic signed [2:0] rise;
    logic signed [2:0] drop;
    logic [4:0]        upper_up;
    logic [4:0]        upper_down;
    (* keep *) logic [6:0] sum_hold;
    (* keep *) logic [6:0] sum_early;
    (* keep *) logic [6:0] sum_late;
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
    assign at_top    = half ? frequency[KI_SHIFT-1 -: 3] == 3'b011
                            : frequency[KI_SHIFT-1 -: 2] == 2'b01;
    assign at_bottom = half ? frequency[KI_SHIFT-1 -: 3] == 3'b100
                            : frequency[KI_SHIFT-1 -: 2] == 2'b10;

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

    // The quarter-code part of a step is kept in its own register rather than in the
    // add, which would cost a bit of carry in the recurrence. At full rate an early vote
    // of the tracking gear toggles it and takes the half-code step only when it was set,
    // which selects between two sums that are already formed. At half speed every vote of
    // the tracking gear toggles it, and the next steps are formed for its new value, so
    // 3/4 code alternates steps of 1/2 and 1 code. The steps are formed a cycle ahead, so
    // a change of rate, or of gear at half speed, reaches them a cycle late.
    assign early_stays  = fine && !half && !quarter;
    assign quarter_next = quarter ^ (!clear_frequency && fine && (early || (late && half)));

    always_comb
        case ({half, fine})
            2'b10:   {rise, drop} = {3'sd2, 3'sd2};
            2'b11:   {rise, drop} = quarter_next ? {3'sd2, 3'sd1} : {3'sd1, 3'sd2};
            default: {rise, drop} = {3'sd1, 3'sd1};
        endcase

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
            step_early       <= 3'sd1;
            step_late        <= -3'sd1;
            early_vote       <= 1'b0;
            late_vote        <= 1'b0;
            frequency        <= '0;
            frequency_carry  <= 1'b0;
            frequency_borrow <= 1'b0;
        end else if (clear_frequency) begin
            carry_low        <= 1'b0;
            carry            <= 1'b0;
            step             <= '0;
            step_early       <= rise;
            step_late        <= -drop;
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
            step_early                   <= base + rise;
            step_late                    <= base - drop;
            quarter                      <= quarter_next;

            if (early && early_stays) phase_high <= sum_hold;
            else if (early)           phase_high <= sum_early;
            else if (late)            phase_high <= sum_late;
            else                      phase_high <= sum_hold;

            // Integral path a cycle behind, held at 1/4 code a cycle at full rate and
            // 3/8 code a cycle at half speed. The low four bits count and pass their
            // carry or borrow to the upper bits a cycle later, so for that cycle the
            // frequency is up to 1/16 code a cycle off.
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
