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

    // The ones of a byte are counted in two steps with a register between them, each half's
    // ones first and their sum a cycle later.
    function automatic logic [2:0] ones_of(logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    function automatic logic [5:0] halves(logic [7:0] bits);
        return {ones_of(bits[7:4]), ones_of(bits[3:0])};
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
    logic       seed_live;
    logic [5:0] mismatch_halves;
    logic       checked;
    logic [5:0] density_halves;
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
            seed_live      <= 1'b0;
            mismatch_halves <= '0;
            checked        <= 1'b0;
            density_halves <= '0;
            density_valid  <= 1'b0;
            ones           <= '0;
            ones_valid     <= 1'b0;
        end else begin
            word_valid     <= enable && !restart;
            clean          <= (syndrome == 8'h00) || (syndrome == 8'hFF);
            clean_polarity <= syndrome[0];
            seed           <= reversed(data[7:1]) ^ {7{syndrome[0]}};
            seed_live      <= syndrome[0] ? data[7:1] != '1 : data[7:1] != '0;
            mismatch_halves <= halves(data ^ {8{inverted}} ^ expected);
            checked        <= enable && locked && density_ok && !restart;
            density_halves <= halves(data);
            density_valid  <= enable && !restart;
            ones           <= {1'b0, density_halves[5:3]} + {1'b0, density_halves[2:0]};
            ones_valid     <= density_valid && !restart;
            if (enable)
                history <= reversed(data[7:1]);
        end

    // ------------------------------------------------------------------ lock
    // Hunt on the syndrome, then run the reference free so that an error counts once.
    // Lock is decided a word late, so the seed is moved on by one word as it is loaded.
    // The clean words in a row are counted as a thermometer up to SYNC_WORDS, so that
    // lock needs no compare.
    logic [SYNC_WORDS-1:0] clean_words;
    logic                  polarity;
    logic                  fresh;
    logic                  lock_now;

    assign fresh     = !clean || (clean_words[0] && clean_polarity != polarity);
    assign lock_now  = !locked && word_valid && !fresh && density_ok && seed_live
                    && clean_words[SYNC_WORDS-2];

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
                clean_words <= fresh ? SYNC_WORDS'(clean) : {clean_words[SYNC_WORDS-2:0], 1'b1};
                polarity    <= clean_polarity;
            end
        end

    // ------------------------------------------------------------------ density
    // The ones of a window count in a 4-bit low part and a high part that takes the low
    // part's carry a cycle later. The window's last word leaves the high part with its
    // carry taken in and the low sum unwrapped, and the next cycle adds the two.
    localparam int HIGH_WIDTH = COUNT_WIDTH - 4;

    logic [WORD_WIDTH-1:0]  density_words;
    logic [3:0]             ones_low;
    logic [HIGH_WIDTH-1:0]  ones_high;
    logic                   ones_carry;
    logic [4:0]             ones_sum;
    logic [4:0]             window_low;
    logic [HIGH_WIDTH-1:0]  window_high;
    logic [COUNT_WIDTH-1:0] window_ones;
    logic                   window_done;

    assign ones_sum    = {1'b0, ones_low} + 5'(ones);
    assign window_ones = {window_high + HIGH_WIDTH'(window_low[4]), window_low[3:0]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            density_words <= '0;
            ones_low      <= '0;
            ones_high     <= '0;
            ones_carry    <= 1'b0;
            window_low    <= '0;
            window_high   <= '0;
            window_done   <= 1'b0;
            density_ok    <= 1'b0;
        end else if (restart) begin
            density_words <= '0;
            ones_low      <= '0;
            ones_high     <= '0;
            ones_carry    <= 1'b0;
            window_done   <= 1'b0;
            density_ok    <= 1'b0;
        end else begin
            window_done <= 1'b0;
            if (ones_valid) begin
                if (density_words == WORD_WIDTH'(DENSITY_WORDS - 1)) begin
                    density_words <= '0;
                    ones_low      <= '0;
                    ones_high     <= '0;
                    ones_carry    <= 1'b0;
                    window_low    <= ones_sum;
                    window_high   <= ones_high + HIGH_WIDTH'(ones_carry);
                    window_done   <= 1'b1;
                end else begin
                    density_words <= density_words + 1'b1;
                    ones_low      <= ones_sum[3:0];
                    ones_high     <= ones_high + HIGH_WIDTH'(ones_carry);
                    ones_carry    <= ones_sum[4];
                end
            end else if (ones_carry) begin
                ones_high  <= ones_high + 1'b1;
                ones_carry <= 1'b0;
            end
            if (window_done)
                density_ok <= window_ones >= COUNT_WIDTH'(DENSITY_LOW)
                           && window_ones <= COUNT_WIDTH'(DENSITY_HIGH);
        end

    // ------------------------------------------------------------------ error count
    // Four 4-bit parts, each taking a registered carry from the part below. A carry out of
    // a full top part sets saturated, which holds the count at 0xFFFF. The checker locks
    // only after a restart and counts nothing before it locks, so the count is clear at lock.
    localparam int ERROR_PARTS = 4;

    logic [3:0]               count;
    logic [3:0]               error_parts [ERROR_PARTS];
    logic [ERROR_PARTS-1:1]   error_carries;
    logic [4:0]               errors_sum;
    logic                     saturated;

    assign errors_sum = {1'b0, error_parts[0]} + 5'(count);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count         <= '0;
            word_error    <= 1'b0;
            error_carries <= '0;
            saturated     <= 1'b0;
            for (int part = 0; part < ERROR_PARTS; part++)
                error_parts[part] <= '0;
        end else if (restart) begin
            count         <= '0;
            word_error    <= 1'b0;
            error_carries <= '0;
            saturated     <= 1'b0;
            for (int part = 0; part < ERROR_PARTS; part++)
                error_parts[part] <= '0;
        end else begin
            count      <= checked ? {1'b0, mismatch_halves[5:3]} + {1'b0, mismatch_halves[2:0]} : '0;
            word_error <= checked && mismatch_halves != '0;
            {error_carries[1], error_parts[0]} <= errors_sum;
            for (int part = 1; part < ERROR_PARTS; part++) begin
                if (error_carries[part])
                    error_parts[part] <= error_parts[part] + 1'b1;
                if (part < ERROR_PARTS - 1)
                    error_carries[part + 1] <= error_carries[part] && error_parts[part] == 4'hF;
            end
            if (error_carries[ERROR_PARTS - 1] && error_parts[ERROR_PARTS - 1] == 4'hF)
                saturated <= 1'b1;
        end

    assign errors = saturated ? 16'hFFFF
                              : {error_parts[3], error_parts[2], error_parts[1], error_parts[0]};

endmodule
