// ------------------------------------------------------------------
// rx_signal_detect.sv  error-slicer density and data transitions
// ------------------------------------------------------------------
module rx_signal_detect #(
    parameter int MIN_TRANSITIONS = 32,
    parameter int MAX_WORDS       = 32          // kept words in a slot
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       word,
    input  logic       last,
    input  logic [7:0] data,
    input  logic [3:0] error,
    output logic       finished,
    output logic       present
);

    // The ones of a byte are counted in two steps with a register between them, each half's
    // ones first and their sum a cycle later.
    function automatic logic [2:0] ones_of(logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    function automatic logic [5:0] halves(logic [7:0] bits);
        return {ones_of(bits[7:4]), ones_of(bits[3:0])};
    endfunction

    function automatic logic [3:0] summed_halves(logic [5:0] counts);
        return {1'b0, counts[5:3]} + {1'b0, counts[2:0]};
    endfunction

    // ------------------------------------------------------------------ per word
    logic       previous;
    logic [8:0] bits;
    logic [3:0] samples_set;
    logic [5:0] change_halves;

    assign bits = {data, previous};

    // The word's changes, counted in halves, and its error bits are registered, then counted
    // a cycle later. Every even sample counts, decided 1 or not, so a stopped slicer reads 0
    // or 100 %.
    logic              counted;
    logic              counted_last;
    logic              summed;
    logic              summed_last;
    logic [2:0]        ones;
    logic signed [4:0] lower_step, upper_step;
    logic [3:0]        transitions_word;

    assign ones = ones_of(samples_set);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous         <= 1'b0;
            change_halves    <= '0;
            samples_set      <= '0;
            counted          <= 1'b0;
            counted_last     <= 1'b0;
            summed           <= 1'b0;
            summed_last      <= 1'b0;
            lower_step       <= '0;
            upper_step       <= '0;
            transitions_word <= '0;
        end else begin
            previous         <= data[7];
            change_halves    <= halves(bits[7:0] ^ bits[8:1]);
            samples_set      <= error;
            counted          <= word && !start;
            counted_last     <= word && last && !start;
            summed           <= counted && !start;
            summed_last      <= counted_last && !start;
            lower_step       <= $signed({2'b00, ones}) - 5'sd1;
            upper_step       <= 5'sd3 - $signed({2'b00, ones});
            transitions_word <= summed_halves(change_halves);
        end

    // ------------------------------------------------------------------ running margins
    // The slot passes with ones >= words and ones <= 3 words (25 to 75 % of 4 samples a
    // word) and at least MIN_TRANSITIONS transitions, so three margins are kept instead of
    // the sums (ones - words, 3 words - ones and transitions - MIN_TRANSITIONS), and only
    // their signs are read at the end. Each margin is a 4-bit low part and a high part that
    // takes the low part's carry or borrow a cycle later.
    localparam int LOW          = 4;
    localparam int MARGIN_WIDTH = $clog2(8 * MAX_WORDS + 1);

    typedef struct packed {
        logic signed [MARGIN_WIDTH-LOW-1:0] high;
        logic [LOW-1:0]                     low;
        logic                               carry;
        logic                               borrow;
    } margin_t;

    localparam logic signed [MARGIN_WIDTH-1:0] TRANSITIONS_SHORT = -MARGIN_WIDTH'(MIN_TRANSITIONS);
    localparam margin_t                        NO_MARGIN         = '0;
    localparam margin_t                        TRANSITIONS_NONE  = {TRANSITIONS_SHORT, 2'b00};

    // a step of -1 to 8 on the low part, and the last cycle's carry or borrow on the high part
    function automatic margin_t stepped(margin_t margin, logic signed [4:0] step);
        logic signed [5:0] low;
        margin_t next;
        low         = $signed({2'b00, margin.low}) + 6'(step);
        next.high   = margin.high + (MARGIN_WIDTH - LOW)'(margin.carry)
                    - (MARGIN_WIDTH - LOW)'(margin.borrow);
        next.low    = low[LOW-1:0];
        next.carry  = low >= 6'sd16;
        next.borrow = low < 6'sd0;
        return next;
    endfunction

    // The value is 16 (high + carry - borrow) + low with low in 0 to 15, so its sign is that of
    // high + carry - borrow.
    function automatic logic positive(logic signed [MARGIN_WIDTH-LOW-1:0] high, logic carry,
                                      logic borrow);
        logic zero, minus_one;
        zero      = high == '0;
        minus_one = high == '1;
        return (!high[MARGIN_WIDTH-LOW-1] && !(zero && borrow)) || (minus_one && carry);
    endfunction

    margin_t           lower_margin, upper_margin, transition_margin;
    logic              any_word;
    logic              judge;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lower_margin      <= NO_MARGIN;
            upper_margin      <= NO_MARGIN;
            transition_margin <= TRANSITIONS_NONE;
            any_word          <= 1'b0;
            judge             <= 1'b0;
            finished          <= 1'b0;
            present           <= 1'b0;
        end else if (start) begin
            lower_margin      <= NO_MARGIN;
            upper_margin      <= NO_MARGIN;
            transition_margin <= TRANSITIONS_NONE;
            any_word          <= 1'b0;
            judge             <= 1'b0;
            finished          <= 1'b0;
            present           <= 1'b0;
        end else begin
            judge    <= summed_last;
            finished <= judge;

            // The margins restart after each judgement. No word of the slot can follow its
            // last one, because the detect slot is the only one of its run.
            if (judge) begin
                lower_margin      <= NO_MARGIN;
                upper_margin      <= NO_MARGIN;
                transition_margin <= TRANSITIONS_NONE;
                any_word          <= 1'b0;
                present           <= any_word
                                  && positive(lower_margin.high, lower_margin.carry,
                                              lower_margin.borrow)
                                  && positive(upper_margin.high, upper_margin.carry,
                                              upper_margin.borrow)
                                  && positive(transition_margin.high, transition_margin.carry,
                                              transition_margin.borrow);
            end else if (summed) begin
                lower_margin      <= stepped(lower_margin, lower_step);
                upper_margin      <= stepped(upper_margin, upper_step);
                transition_margin <= stepped(transition_margin, $signed({1'b0, transitions_word}));
                any_word          <= 1'b1;
            end
        end

endmodule
