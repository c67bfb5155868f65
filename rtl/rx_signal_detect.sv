// ------------------------------------------------------------------
// rx_signal_detect.sv  error-slicer density and data transitions
// ------------------------------------------------------------------
module rx_signal_detect #(
    parameter int MIN_TRANSITIONS = 32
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

    // ------------------------------------------------------------------ per word
    logic       previous;
    logic [8:0] bits;
    logic [3:0] samples_set;
    logic [7:0] changes;

    assign bits = {data, previous};

    // The word's changes and error bits are registered, then counted a cycle later. Every
    // even sample counts, decided 1 or not, so a stopped slicer reads 0 or 100 %.
    logic       counted;
    logic       counted_last;
    logic       summed;
    logic       summed_last;
    logic [2:0] ones_word;
    logic [3:0] transitions_word;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous         <= 1'b0;
            changes          <= '0;
            samples_set      <= '0;
            counted          <= 1'b0;
            counted_last     <= 1'b0;
            summed           <= 1'b0;
            summed_last      <= 1'b0;
            ones_word        <= '0;
            transitions_word <= '0;
        end else begin
            previous         <= data[7];
            changes          <= bits[7:0] ^ bits[8:1];
            samples_set      <= error;
            counted          <= word && !start;
            counted_last     <= word && last && !start;
            summed           <= counted && !start;
            summed_last      <= counted_last && !start;
            ones_word        <= 3'(ones8({4'b0, samples_set}));
            transitions_word <= ones8(changes);
        end

    // ------------------------------------------------------------------ totals
    logic [9:0]  samples, ones, samples_total, ones_total;
    logic [10:0] transitions, transitions_total;
    logic        judge;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            samples           <= '0;
            ones              <= '0;
            transitions       <= '0;
            samples_total     <= '0;
            ones_total        <= '0;
            transitions_total <= '0;
            judge             <= 1'b0;
            finished          <= 1'b0;
            present           <= 1'b0;
        end else if (start) begin
            samples     <= '0;
            ones        <= '0;
            transitions <= '0;
            judge       <= 1'b0;
            finished    <= 1'b0;
            present     <= 1'b0;
        end else begin
            judge    <= 1'b0;
            finished <= judge;
            if (summed_last) begin
                samples           <= '0;
                ones              <= '0;
                transitions       <= '0;
                samples_total     <= samples + 10'd4;
                ones_total        <= ones + 10'(ones_word);
                transitions_total <= transitions + 11'(transitions_word);
                judge             <= 1'b1;
            end else if (summed) begin
                samples     <= samples + 10'd4;
                ones        <= ones + 10'(ones_word);
                transitions <= transitions + 11'(transitions_word);
            end
            if (judge)
                present <= (12'(ones_total) * 4 >= 12'(samples_total))
                        && (12'(ones_total) * 4 <= 12'(samples_total) * 3)
                        && (transitions_total >= 11'(MIN_TRANSITIONS))
                        && (samples_total != '0);
        end

endmodule
