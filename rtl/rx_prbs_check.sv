// ------------------------------------------------------------------
// rx_prbs_check.sv  PRBS7 checker with polarity and density gate
// ------------------------------------------------------------------
module rx_prbs_check #(
    parameter int SYNC_WORDS    = 4,
    parameter int DENSITY_WORDS = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [7:0]  data,
    output logic        locked,
    output logic        inverted,
    output logic        density_ok,
    output logic        word_error,
    output logic [15:0] errors
);

    // ------------------------------------------------------------------ constants
    localparam int DENSITY_BITS = 8 * DENSITY_WORDS;
    localparam int DENSITY_LOW  = (2 * DENSITY_BITS + 4) / 5;     // 40 %, rounded up
    localparam int DENSITY_HIGH = (3 * DENSITY_BITS) / 5;         // 60 %, rounded down
    localparam int COUNT_WIDTH  = $clog2(DENSITY_BITS + 1);
    localparam int WORD_WIDTH   = $clog2(DENSITY_WORDS + 1);
    localparam int SYNC_WIDTH   = $clog2(SYNC_WORDS + 1);

    // ------------------------------------------------------------------ LFSR
    // A state holds b[n-1-i] in bit i, as the transmitter's does. generated gives the
    // eight bits that follow a state, first bit in bit 0, advanced the state eight bits
    // on, and reversed turns the last seven bits of a word into the state they leave.
    // They are written without loops, which Icarus evaluates far faster.
    function automatic logic [6:0] reversed(logic [6:0] bits);
        return {bits[0], bits[1], bits[2], bits[3], bits[4], bits[5], bits[6]};
    endfunction

    function automatic logic [7:0] generated(logic [6:0] state);
        logic [6:0] oldest;
        logic [7:0] bits;
        oldest    = reversed(state);
        bits[5:0] = oldest[6:1] ^ oldest[5:0];
        bits[6]   = bits[0] ^ oldest[6];
        bits[7]   = bits[1] ^ bits[0];
        return bits;
    endfunction

    function automatic logic [6:0] advanced(logic [6:0] state);
        logic [6:0] oldest;
        logic       first;
        logic [7:1] bits;
        oldest    = reversed(state);
        first     = oldest[1] ^ oldest[0];
        bits[5:1] = oldest[6:2] ^ oldest[5:1];
        bits[6]   = first ^ oldest[6];
        bits[7]   = bits[1] ^ first;
        return reversed(bits);
    endfunction

    // balanced, so the count is three adder levels deep rather than a chain of eight
    function automatic logic [3:0] ones8(logic [7:0] bits);
        logic [1:0] pair0, pair1, pair2, pair3;
        logic [2:0] quad0, quad1;
        pair0 = {1'b0, bits[0]} + {1'b0, bits[1]};
        pair1 = {1'b0, bits[2]} + {1'b0, bits[3]};
        pair2 = {1'b0, bits[4]} + {1'b0, bits[5]};
        pair3 = {1'b0, bits[6]} + {1'b0, bits[7]};
        quad0 = {1'b0, pair0} + {1'b0, pair1};
        quad1 = {1'b0, pair2} + {1'b0, pair3};
        return {1'b0, quad0} + {1'b0, quad1};
    endfunction

    // ------------------------------------------------------------------ first stage
    // syndrome of the received word, and its mismatch against the free-running reference
    logic [6:0]  history;
    logic [6:0]  reference;
    logic [14:0] received;
    logic [7:0]  expected;
    logic [7:0]  syndrome;

    assign received = {data, reversed(history)};
    assign syndrome = received[14:7] ^ received[8:1] ^ received[7:0];
    assign expected = generated(reference);

    logic       word_valid;
    logic       clean;
    logic       clean_polarity;
    logic [6:0] seed;
    logic [7:0] mismatch;
    logic       checked;
    logic [7:0] density_word;
    logic       density_valid;
    logic [3:0] ones;
    logic       ones_valid;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history        <= '0;
            word_valid     <= 1'b0;
            clean          <= 1'b0;
            clean_polarity <= 1'b0;
            seed           <= '0;
            mismatch       <= '0;
            checked        <= 1'b0;
            density_word   <= '0;
            density_valid  <= 1'b0;
            ones           <= '0;
            ones_valid     <= 1'b0;
        end else begin
            word_valid     <= enable && !restart;
            clean          <= (syndrome == 8'h00) || (syndrome == 8'hFF);
            clean_polarity <= syndrome[0];
            seed           <= reversed(data[7:1]) ^ {7{syndrome[0]}};
            mismatch       <= data ^ {8{inverted}} ^ expected;
            checked        <= enable && locked && density_ok && !restart;
            density_word   <= data;
            density_valid  <= enable && !restart;
            ones           <= ones8(density_word);
            ones_valid     <= density_valid && !restart;
            if (enable)
                history <= reversed(data[7:1]);
        end

    // ------------------------------------------------------------------ lock
    // Hunt on the syndrome, then run the reference free so that an error counts once.
    // Lock is decided a word late, so the seed is moved on by one word as it is loaded.
    logic [SYNC_WIDTH-1:0] clean_words;
    logic                  polarity;
    logic                  fresh;
    logic                  lock_now;

    assign fresh     = !clean || (clean_words != '0 && clean_polarity != polarity);
    assign lock_now  = !locked && word_valid && !fresh && density_ok && seed != '0
                    && clean_words >= SYNC_WIDTH'(SYNC_WORDS - 1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clean_words <= '0;
            polarity    <= 1'b0;
            locked      <= 1'b0;
            inverted    <= 1'b0;
            reference   <= '0;
        end else if (restart) begin
            clean_words <= '0;
            locked      <= 1'b0;
        end else begin
            if (locked && enable)
                reference <= advanced(reference);
            if (lock_now) begin
                locked    <= 1'b1;
                inverted  <= clean_polarity;
                reference <= advanced(seed);
            end else if (!locked && word_valid) begin
                if (fresh) begin
                    clean_words <= SYNC_WIDTH'(clean);
                    polarity    <= clean_polarity;
                end else begin
                    clean_words <= (clean_words == SYNC_WIDTH'(SYNC_WORDS)) ? clean_words
                                                                           : clean_words + 1'b1;
                    polarity    <= clean_polarity;
                end
            end
        end

    // ------------------------------------------------------------------ density
    logic [WORD_WIDTH-1:0]  density_words;
    logic [COUNT_WIDTH-1:0] density_ones;
    logic [COUNT_WIDTH-1:0] window_ones;
    logic                   window_done;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            density_words <= '0;
            density_ones  <= '0;
            window_ones   <= '0;
            window_done   <= 1'b0;
            density_ok    <= 1'b0;
        end else if (restart) begin
            density_words <= '0;
            density_ones  <= '0;
            window_done   <= 1'b0;
            density_ok    <= 1'b0;
        end else begin
            window_done <= 1'b0;
            if (ones_valid) begin
                if (density_words == WORD_WIDTH'(DENSITY_WORDS - 1)) begin
                    density_words <= '0;
                    density_ones  <= '0;
                    window_ones   <= density_ones + COUNT_WIDTH'(ones);
                    window_done   <= 1'b1;
                end else begin
                    density_words <= density_words + 1'b1;
                    density_ones  <= density_ones + COUNT_WIDTH'(ones);
                end
            end
            if (window_done)
                density_ok <= window_ones >= COUNT_WIDTH'(DENSITY_LOW)
                           && window_ones <= COUNT_WIDTH'(DENSITY_HIGH);
        end

    // ------------------------------------------------------------------ error count
    // A low byte and a high byte with a registered carry. A carry out of a full high
    // byte sets saturated, which holds the count at 0xFFFF.
    logic [3:0] count;
    logic [7:0] errors_low;
    logic [7:0] errors_high;
    logic       low_carry;
    logic       saturated;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count       <= '0;
            word_error  <= 1'b0;
            errors_low  <= '0;
            errors_high <= '0;
            low_carry   <= 1'b0;
            saturated   <= 1'b0;
        end else if (restart || lock_now) begin
            count       <= '0;
            word_error  <= 1'b0;
            errors_low  <= '0;
            errors_high <= '0;
            low_carry   <= 1'b0;
            saturated   <= 1'b0;
        end else begin
            count                   <= checked ? ones8(mismatch) : '0;
            word_error              <= checked && mismatch != '0;
            {low_carry, errors_low} <= {1'b0, errors_low} + 9'(count);
            errors_high             <= errors_high + 8'(low_carry);
            if (low_carry && errors_high == 8'hFF)
                saturated <= 1'b1;
        end

    assign errors = saturated ? 16'hFFFF : {errors_high, errors_low};

endmodule
