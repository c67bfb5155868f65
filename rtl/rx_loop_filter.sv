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
    input  logic                       fine_full,        // fine at full rate
    input  logic                       clear_frequency,
    output logic [5:0]                 code,
    output logic [7:0]                 fraction,
    output logic signed [KI_SHIFT-1:0] frequency,
    output logic [15:0]                sel,
    output logic                       si,
    output logic                       sq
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
    // each vote, so the high part's recurrence is one 7-bit add. The interpolator lines of
    // each of the three sums are formed beside it, and the registered vote selects one sum
    // into phase_high and its lines into the line register at the same edge.
    //
    // Each step is kept in the form its sum needs: the hold step as an up and a down flag
    // (-1 to +1 half code), the early step as 0 to 3 half codes up and the late step as 0
    // to 3 half codes down. Every candidate is then a small function of a few registers.
    logic [6:0]        phase_high;
    logic [LOW-1:0]    phase_low;
    logic              quarter;
    logic              carry_low;
    logic              carry;
    logic              base_up;
    logic              base_down;
    logic              quarter_next;
    logic              early_stays;
    logic              step_up;
    logic              step_down;
    logic [1:0]        step_early;
    logic [1:0]        step_late;
    logic              early_middle;
    logic              early_three;
    logic              late_middle;
    logic              late_three;
    logic [1:0]        rise;
    logic [1:0]        drop;
    logic [1:0]        rise_next;
    logic [1:0]        drop_next;
    logic [4:0]        upper_up;
    logic [4:0]        upper_down;
    logic              early_vote;
    logic              late_vote;
    logic              frequency_carry;
    logic              frequency_borrow;
    logic              at_top;
    logic              at_bottom;
    logic [4:0]        count_up;
    logic [4:0]        count_down;
    logic [6:0]        fraction_low;

    // carry less the frequency's sign, -1 to +1
    assign base_up   = carry && !frequency[KI_SHIFT-1];
    assign base_down = !carry && frequency[KI_SHIFT-1];
    assign at_top    = half ? frequency[KI_SHIFT-1 -: 3] == 3'b011
                            : frequency[KI_SHIFT-1 -: 2] == 2'b01;
    assign at_bottom = half ? frequency[KI_SHIFT-1 -: 3] == 3'b100
                            : frequency[KI_SHIFT-1 -: 2] == 2'b10;

    // The low two bits of a step are added alone, and their carry or borrow picks the
    // upper five bits of the phase plus or less one. Those are registers of their own
    // (upper_up and upper_down), kept with phase_high, so no sum has a carry chain in it.
    logic [2:0] low_hold, low_early, low_late;

    assign low_hold  = step_up   ? {1'b0, phase_high[1:0]} + 3'd1
                     : step_down ? {1'b0, phase_high[1:0]} - 3'd1
                                 : {1'b0, phase_high[1:0]};
    assign low_early = {1'b0, phase_high[1:0]} + {1'b0, step_early};
    assign low_late  = {1'b0, phase_high[1:0]} - {1'b0, step_late};

    // ------------------------------------------------------------------ lines of each sum
    // The line register always holds the lines of phase_high's code, a thermometer of
    // n ones (n = 16 - s in quadrants 0 and 2 and n = s in 1 and 3, for step s within the
    // quadrant). A sum d codes away moves n by d, against d in the even quadrants, and n
    // turns back where it would pass 0 or 16. The lines of each sum are therefore the
    // register's own bits moved by up to two places, and no sum is decoded inside the
    // loop. Every clear holds the phase and loads the lines from the decoder instead, so
    // the register cannot stray from the code for longer than one training step.
    typedef struct packed {
        logic [15:0] sel;
        logic        si;
        logic        sq;
    } lines_t;

    // the thermometer moved up by places[4:0] (one-hot, -2 to +2), with ones entering
    // from below, and turned back at 0 and 16
    function automatic logic [15:0] moved(logic [15:0] ones, logic [4:0] places);
        logic [15:0] next;
        next = ({16{places[0]}} & {2'b00, ones[15:2]})
             | ({16{places[1]}} & {1'b0, ones[15:1]})
             | ({16{places[2]}} & ones)
             | ({16{places[3]}} & {ones[14:0], 1'b1})
             | ({16{places[4]}} & {ones[13:0], 2'b11});
        if ((places[1] && !ones[0]) || (places[0] && !ones[1]))
            next[0] = 1'b1;
        if (places[0] && !ones[0])
            next[1] = 1'b1;
        if ((places[3] && ones[15]) || (places[4] && ones[14]))
            next[15] = 1'b0;
        if (places[4] && ones[15])
            next[14] = 1'b0;
        return next;
    endfunction

    function automatic logic [1:0] quadrant_lines(logic [1:0] quadrant);
        return {quadrant[1] ^ quadrant[0], quadrant[1]};
    endfunction

    lines_t      lines_next, lines_decoded;
    logic [6:0]  phase_next;
    logic [15:0] lines_inverted;
    logic [15:0] ones;
    logic        pick_early, pick_late, pick_hold;

    // The line register drives the interpolator and nothing else. The loop works from an
    // inverted copy of its lines, which synthesis cannot merge with it, so that the port's
    // load stays off the loop's paths.
    assign ones = ~lines_inverted;

    rx_pi_decode decode (
        .code (phase_high[6:1]),
        .sel  (lines_decoded.sel),
        .si   (lines_decoded.si),
        .sq   (lines_decoded.sq)
    );

    // The quarter-code part of a step is kept in its own register rather than in the
    // add, which would cost a bit of carry in the recurrence. At full rate an early vote
    // of the tracking gear toggles it and takes the half-code step only when it was set,
    // which selects between two sums that are already formed. At half speed every vote of
    // the tracking gear toggles it, and the next steps are formed for its new value, so
    // 3/4 code alternates steps of 1/2 and 1 code. The steps are formed a cycle ahead, so
    // a change of rate, or of gear at half speed, reaches them a cycle late.
    assign early_stays  = fine_full && !quarter;
    assign quarter_next = quarter ^ (!clear_frequency && fine && (early || (late && half)));

    always_comb
        case ({half, fine})
            2'b10:   {rise, drop} = {2'd2, 2'd2};
            2'b11:   {rise, drop} = quarter_next ? {2'd2, 2'd1} : {2'd1, 2'd2};
            default: {rise, drop} = {2'd1, 2'd1};
        endcase

    // both lie within 0 to 3 half codes
    assign rise_next = rise + {1'b0, base_up} - {1'b0, base_down};
    assign drop_next = drop - {1'b0, base_up} + {1'b0, base_down};

    // ------------------------------------------------------------------ vote's pick
    // Every candidate is formed from registers alone, and the registered vote only picks
    // one, so an early vote that stays on the hold sum is a pick and not a select in front
    // of the sums.
    assign pick_early = early && !early_stays;
    assign pick_late  = late && !early;
    assign pick_hold  = !pick_early && !pick_late;

    // the picked sum's low bits, and whether it carries into the upper bits or borrows
    logic [1:0] low_next;
    logic       rises, falls;
    logic [4:0] upper_up_next, upper_down_next;

    assign low_next = ({2{pick_early}} & low_early[1:0]) | ({2{pick_late}} & low_late[1:0])
                    | ({2{pick_hold}} & low_hold[1:0]);
    assign rises    = (pick_early && low_early[2]) || (pick_hold && step_up && low_hold[2]);
    assign falls    = (pick_late && low_late[2]) || (pick_hold && step_down && low_hold[2]);

    assign phase_next      = {rises ? upper_up : falls ? upper_down : phase_high[6:2], low_next};
    assign upper_up_next   = rises ? upper_up + 5'd1 : falls ? phase_high[6:2] : upper_up;
    assign upper_down_next = rises ? phase_high[6:2] : falls ? upper_down - 5'd1 : upper_down;

    // Whole codes moved by each sum, from the half-code bit and the step. A step of 1 or 2
    // half codes (middle) and one of 3 are flagged as the step is loaded. With the half-code
    // bit set, an early step of 1 to 2 moves one code and one of 3 two, and with it clear a
    // step of 2 to 3 moves one. A late step is the same with the half-code bit inverted.
    logic early_one, early_two, late_one, late_two, hold_up, hold_down;

    assign early_one = phase_high[0] ? early_middle : step_early[1];
    assign early_two = phase_high[0] && early_three;
    assign late_one  = !phase_high[0] ? late_middle : step_late[1];
    assign late_two  = !phase_high[0] && late_three;
    assign hold_up   = step_up && phase_high[0];
    assign hold_down = step_down && !phase_high[0];

    // The ones move with the code in quadrants 1 and 3 and against it in 0 and 2, and
    // a move past step 15 or below step 0 enters the next or the previous quadrant. The
    // step's ends are read from the line register, which holds n ones: step 15 is n = 15
    // in quadrants 1 and 3 and n = 1 in 0 and 2, and step 0 is n = 0 and n = 16.
    logic [1:0] quadrant;
    logic       at_15, from_14, at_0, to_1;
    logic [4:0] places_hold, places_early, places_late;
    lines_t     lines_hold, lines_early, lines_late;

    assign quadrant = phase_high[6:5];
    assign at_15    = quadrant[0] ? ones[14] : !ones[1];
    assign from_14  = quadrant[0] ? ones[13] : !ones[2];
    assign at_0     = quadrant[0] ? !ones[0] : ones[15];
    assign to_1     = quadrant[0] ? !ones[1] : ones[14];

    function automatic logic [4:0] toward(logic direction, logic up_two, logic up_one, logic down_one,
                                          logic down_two);
        logic stays;
        stays = !(up_two || up_one || down_one || down_two);
        return direction ? {up_two, up_one, stays, down_one, down_two}
                         : {down_two, down_one, stays, up_one, up_two};
    endfunction

    assign places_hold  = toward(quadrant[0], 1'b0, hold_up, hold_down, 1'b0);
    assign places_early = toward(quadrant[0], early_two, early_one, 1'b0, 1'b0);
    assign places_late  = toward(quadrant[0], 1'b0, 1'b0, late_one, late_two);

    assign lines_hold.sel  = moved(ones, places_hold);
    assign lines_early.sel = moved(ones, places_early);
    assign lines_late.sel  = moved(ones, places_late);
    assign {lines_hold.si, lines_hold.sq}
        = (hold_up && at_15)    ? quadrant_lines(quadrant + 2'd1)
        : (hold_down && at_0)   ? quadrant_lines(quadrant - 2'd1) : quadrant_lines(quadrant);
    assign {lines_early.si, lines_early.sq}
        = ((early_one && at_15) || (early_two && from_14)) ? quadrant_lines(quadrant + 2'd1)
                                                          : quadrant_lines(quadrant);
    assign {lines_late.si, lines_late.sq}
        = ((late_one && at_0) || (late_two && to_1)) ? quadrant_lines(quadrant - 2'd1)
                                                    : quadrant_lines(quadrant);

    assign lines_next = ({$bits(lines_t){pick_early}} & lines_early)
                      | ({$bits(lines_t){pick_late}} & lines_late)
                      | ({$bits(lines_t){pick_hold}} & lines_hold);

    // frequency steps of the registered vote, added to the low four bits
    assign count_up   = {1'b0, frequency[3:0]} + 5'(ki_early);
    assign count_down = {1'b0, frequency[3:0]} - 5'(ki_late);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase_high       <= '0;
            upper_up         <= 5'd1;
            upper_down       <= '1;
            phase_low        <= '0;
            quarter          <= 1'b0;
            carry_low        <= 1'b0;
            carry            <= 1'b0;
            step_up          <= 1'b0;
            step_down        <= 1'b0;
            step_early       <= '0;
            step_late        <= '0;
            early_middle     <= 1'b0;
            early_three      <= 1'b0;
            late_middle      <= 1'b0;
            late_three       <= 1'b0;
            early_vote       <= 1'b0;
            late_vote        <= 1'b0;
            frequency        <= '0;
            frequency_carry  <= 1'b0;
            frequency_borrow <= 1'b0;
            {sel, si, sq}    <= {16'hFFFF, 1'b0, 1'b0};
            lines_inverted   <= '0;
        end else if (clear_frequency) begin
            carry_low        <= 1'b0;
            carry            <= 1'b0;
            step_up          <= 1'b0;
            step_down        <= 1'b0;
            step_early       <= rise;
            step_late        <= drop;
            early_middle     <= ^rise;
            early_three      <= &rise;
            late_middle      <= ^drop;
            late_three       <= &drop;
            early_vote       <= 1'b0;
            late_vote        <= 1'b0;
            frequency        <= '0;
            frequency_carry  <= 1'b0;
            frequency_borrow <= 1'b0;
            {sel, si, sq}    <= lines_decoded;
            lines_inverted   <= ~lines_decoded.sel;
        end else if (run) begin
            {carry_low, phase_low[3:0]}  <= {1'b0, phase_low[3:0]} + {1'b0, frequency[3:0]};
            {carry, phase_low[LOW-1:4]}  <= {1'b0, phase_low[LOW-1:4]} + {1'b0, frequency[LOW-1:4]}
                                          + (LOW - 3)'(carry_low);
            step_up                      <= base_up;
            step_down                    <= base_down;
            step_early                   <= rise_next;
            step_late                    <= drop_next;
            early_middle                 <= ^rise_next;
            early_three                  <= &rise_next;
            late_middle                  <= ^drop_next;
            late_three                   <= &drop_next;
            quarter                      <= quarter_next;
            phase_high                   <= phase_next;
            upper_up                     <= upper_up_next;
            upper_down                   <= upper_down_next;
            {sel, si, sq}                <= lines_next;
            lines_inverted               <= ~lines_next.sel;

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
