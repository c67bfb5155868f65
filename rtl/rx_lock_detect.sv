// ------------------------------------------------------------------
// rx_lock_detect.sv  vote balance over a window
// ------------------------------------------------------------------
module rx_lock_detect #(
    parameter int WINDOW        = 128,
    parameter int BALANCE_SHIFT = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic restart,
    input  logic early,
    input  logic late,
    output logic settled,
    output logic window_end
);

    localparam int LOW        = 4;
    localparam int SUM_WIDTH  = $clog2(WINDOW + 1);
    localparam int DIFF_WIDTH = SUM_WIDTH + 1;
    localparam int CYCLE_BITS = $clog2(WINDOW);

    // A count is a 4-bit low part and a high part that takes the low part's carry or
    // borrow a cycle later, so the pending carry travels with it into the totals.
    typedef struct packed {
        logic signed [DIFF_WIDTH-LOW-1:0] high;
        logic [LOW-1:0]                   low;
        logic                             carry;
        logic                             borrow;
    } difference_t;

    typedef struct packed {
        logic [SUM_WIDTH-LOW-1:0] high;
        logic [LOW-1:0]           low;
        logic                     carry;
    } sum_t;

    function automatic difference_t counted_difference(difference_t count, logic up, logic down);
        difference_t next;
        next.high   = count.high + (DIFF_WIDTH - LOW)'(count.carry)
                    - (DIFF_WIDTH - LOW)'(count.borrow);
        next.low    = count.low + LOW'(up) - LOW'(down);
        next.carry  = up && count.low == '1;
        next.borrow = down && count.low == '0;
        return next;
    endfunction

    function automatic sum_t counted_sum(sum_t count, logic vote);
        sum_t next;
        next.high  = count.high + (SUM_WIDTH - LOW)'(count.carry);
        next.low   = count.low + LOW'(vote);
        next.carry = vote && count.low == '1;
        return next;
    endfunction

    // ------------------------------------------------------------------ counts
    // The votes arrive registered, and the one taken in the cycle of a restart must come
    // masked, because it stands in the first cycle of the new window.
    logic [CYCLE_BITS-1:0] cycles;
    logic                  last_cycle;
    difference_t           difference, difference_total;
    sum_t                  votes, votes_total;
    logic                  totals_ready;

    assign last_cycle = cycles == CYCLE_BITS'(WINDOW - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycles           <= '0;
            difference       <= '0;
            votes            <= '0;
            difference_total <= '0;
            votes_total      <= '0;
            totals_ready     <= 1'b0;
        end else if (restart) begin
            cycles       <= '0;
            difference   <= '0;
            votes        <= '0;
            totals_ready <= 1'b0;
        end else begin
            totals_ready <= last_cycle;
            if (last_cycle) begin
                cycles           <= '0;
                difference       <= '0;
                votes            <= '0;
                difference_total <= counted_difference(difference, early, late);
                votes_total      <= counted_sum(votes, early || late);
            end else begin
                cycles     <= cycles + 1'b1;
                difference <= counted_difference(difference, early, late);
                votes      <= counted_sum(votes, early || late);
            end
        end

    // ------------------------------------------------------------------ balance test
    // 2^s |early - late| <= early + late holds exactly when |early - late| is at most
    // bound = (early + late) >> s, because the left side is a whole multiple of 2^s. With
    // a bound of at most 16 only a difference of -16 to 16 can pass, which the high part
    // of the count (-1, 0, or 1) tells without a full compare.
    //
    // The step after the window takes the pending carries in and makes the test for each
    // of the three high parts. The bound is compared as it would stand with and without the
    // votes' pending carry, and the carry picks one, so the last step only joins the flags.
    localparam int BOUND_WIDTH = $clog2((WINDOW >> BALANCE_SHIFT) + 1);
    localparam int DIFF_HIGH   = DIFF_WIDTH - LOW;
    localparam int VOTES_HIGH  = SUM_WIDTH - LOW;

    if ((WINDOW >> BALANCE_SHIFT) > (1 << LOW) || BALANCE_SHIFT != LOW - 1) begin : bound_check
        $error("rx_lock_detect needs WINDOW >> BALANCE_SHIFT of 16 or less and a shift of LOW - 1");
    end

    function automatic logic [2:0] tests(logic [BOUND_WIDTH-1:0] bound, logic [LOW-1:0] low);
        logic [LOW:0] wide_bound, wide_low;
        wide_bound = (LOW + 1)'(bound);
        wide_low   = {1'b0, low};
        return {wide_low <= wide_bound,
                wide_low + wide_bound >= (LOW + 1)'(1 << LOW),
                low == '0 && wide_bound == (LOW + 1)'(1 << LOW)};
    endfunction

    logic signed [DIFF_HIGH-1:0] high;
    logic                        high_zero, high_minus_one, high_one;
    logic [VOTES_HIGH-1:0]       votes_high;
    logic [BOUND_WIDTH-1:0]      bound_plain, bound_carried;
    logic [2:0]                  tests_plain, tests_carried, passes;
    logic                        near, reaching, exact;
    logic                        enough;
    logic                        scaled_ready;

    // The high part of the difference with its pending carry or borrow taken in is told
    // from the part itself, without the add. A carry and a borrow are never pending at once.
    assign high           = difference_total.high;
    assign high_zero      = (high == '0 && !difference_total.carry && !difference_total.borrow)
                         || (high == '1 && difference_total.carry)
                         || (high == DIFF_HIGH'(1) && difference_total.borrow);
    assign high_minus_one = (high == '1 && !difference_total.carry && !difference_total.borrow)
                         || (high == '0 && difference_total.borrow)
                         || (high == -DIFF_HIGH'(2) && difference_total.carry);
    assign high_one       = (high == DIFF_HIGH'(1) && !difference_total.carry && !difference_total.borrow)
                         || (high == '0 && difference_total.carry)
                         || (high == DIFF_HIGH'(2) && difference_total.borrow);

    // the bound is (16 high + low) >> 3 of the votes, with and without the pending carry
    assign votes_high    = votes_total.high;
    assign bound_plain   = BOUND_WIDTH'({votes_high, votes_total.low[LOW-1]});
    assign bound_carried = BOUND_WIDTH'({votes_high + VOTES_HIGH'(1), votes_total.low[LOW-1]});
    assign tests_plain   = tests(bound_plain, difference_total.low);
    assign tests_carried = tests(bound_carried, difference_total.low);
    assign passes        = votes_total.carry ? tests_carried : tests_plain;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            scaled_ready <= 1'b0;
            settled      <= 1'b0;
            window_end   <= 1'b0;
            near       <= 1'b0;
            reaching     <= 1'b0;
            exact        <= 1'b0;
            enough       <= 1'b0;
        end else if (restart) begin
            scaled_ready <= 1'b0;
            settled      <= 1'b0;
            window_end   <= 1'b0;
        end else begin
            scaled_ready <= totals_ready;
            window_end   <= scaled_ready;
            if (totals_ready) begin
                near   <= high_zero && passes[2];
                reaching <= high_minus_one && passes[1];
                exact    <= high_one && passes[0];
                enough   <= votes_high >= VOTES_HIGH'(2) || (votes_high == VOTES_HIGH'(1) && votes_total.carry);
            end
            if (scaled_ready)
                settled <= enough && (near || reaching || exact);
        end

endmodule
