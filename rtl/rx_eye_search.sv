// ------------------------------------------------------------------
// rx_eye_search.sv  binary threshold search of the inner eye
// ------------------------------------------------------------------
module rx_eye_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       start_range,
    input  logic       word,
    input  logic       last,
    input  logic [3:0] decided,
    input  logic [3:0] error,
    output logic [5:0] trial,
    output logic       range,
    output logic [5:0] height,
    output logic       height_range
);

    logic       running;
    logic [5:0] result;
    logic [2:0] bit_index;
    logic       open;
    logic       seen;
    logic       closing;
    logic       showing;
    logic       ending;
    logic       open_next;
    logic       seen_next;
    logic [5:0] result_next;

    assign trial = result | (6'd1 << bit_index);

    // Each kept word is judged in the cycle after it, from registered flags. The next trial
    // is needed only when the next scan slot starts, after a dLev slot, and the height at
    // the end of the run.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            closing <= 1'b0;
            showing <= 1'b0;
            ending  <= 1'b0;
        end else begin
            closing <= word && (decided & ~error) != '0;
            showing <= word && decided != '0;
            ending  <= last;
        end

    // a step passes when every kept even sample decided 1 has e = 1
    assign open_next   = open && !closing;
    assign seen_next   = seen || showing;
    assign result_next = (open_next && seen_next) ? trial : result;

    // Between searches the trial rests at the first step's code and the range follows
    // dLev, because the slot schedule copies both to the DAC in the start cycle.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running      <= 1'b0;
            result       <= '0;
            bit_index    <= 3'd5;
            open         <= 1'b1;
            seen         <= 1'b0;
            range        <= 1'b0;
            height       <= '0;
            height_range <= 1'b0;
        end else if (start) begin
            running <= 1'b1;
            open    <= 1'b1;
            seen    <= 1'b0;
        end else if (running && ending) begin
            open <= 1'b1;
            seen <= 1'b0;
            if (bit_index == 3'd0) begin
                running      <= 1'b0;
                height       <= result_next;
                height_range <= range;
                result       <= '0;
                bit_index    <= 3'd5;
            end else begin
                result    <= result_next;
                bit_index <= bit_index - 1'b1;
            end
        end else if (running) begin
            open <= open_next;
            seen <= seen_next;
        end else begin
            range <= start_range;
        end

endmodule
