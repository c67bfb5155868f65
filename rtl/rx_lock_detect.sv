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

    localparam int WIDTH  = $clog2(WINDOW + 1);
    localparam int SCALED = WIDTH + BALANCE_SHIFT + 1;

    logic              early_vote, late_vote;
    logic [WIDTH-1:0]  cycles;
    logic [WIDTH-1:0]  early_count, late_count;
    logic [WIDTH-1:0]  early_total, late_total;
    logic              totals_ready;
    logic [SCALED-1:0] early_low, early_high, late_low, late_high;
    logic [WIDTH:0]    votes;
    logic              scaled_ready;

    // ------------------------------------------------------------------ counts
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            early_vote   <= 1'b0;
            late_vote    <= 1'b0;
            cycles       <= '0;
            early_count  <= '0;
            late_count   <= '0;
            early_total  <= '0;
            late_total   <= '0;
            totals_ready <= 1'b0;
        end else if (restart) begin
            early_vote   <= 1'b0;
            late_vote    <= 1'b0;
            cycles       <= '0;
            early_count  <= '0;
            late_count   <= '0;
            totals_ready <= 1'b0;
        end else begin
            early_vote   <= early;
            late_vote    <= late;
            totals_ready <= (cycles == WIDTH'(WINDOW - 1));
            if (cycles == WIDTH'(WINDOW - 1)) begin
                cycles      <= '0;
                early_count <= '0;
                late_count  <= '0;
                early_total <= early_count + WIDTH'(early_vote);
                late_total  <= late_count + WIDTH'(late_vote);
            end else begin
                cycles      <= cycles + 1'b1;
                early_count <= early_count + WIDTH'(early_vote);
                late_count  <= late_count + WIDTH'(late_vote);
            end
        end

    // ------------------------------------------------------------------ balance test
    // 2^s |early - late| <= early + late, taken apart into two products per side and
    // spread over two registered steps after the window
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            early_low    <= '0;
            early_high   <= '0;
            late_low     <= '0;
            late_high    <= '0;
            votes        <= '0;
            scaled_ready <= 1'b0;
            settled      <= 1'b0;
            window_end   <= 1'b0;
        end else if (restart) begin
            scaled_ready <= 1'b0;
            settled      <= 1'b0;
            window_end   <= 1'b0;
        end else begin
            early_low    <= (SCALED'(early_total) << BALANCE_SHIFT) - SCALED'(early_total);
            early_high   <= (SCALED'(early_total) << BALANCE_SHIFT) + SCALED'(early_total);
            late_low     <= (SCALED'(late_total) << BALANCE_SHIFT) - SCALED'(late_total);
            late_high    <= (SCALED'(late_total) << BALANCE_SHIFT) + SCALED'(late_total);
            votes        <= (WIDTH + 1)'(early_total) + (WIDTH + 1)'(late_total);
            scaled_ready <= totals_ready;
            window_end   <= scaled_ready;
            if (scaled_ready)
                settled <= votes >= (WIDTH + 1)'(WINDOW / 4)
                        && early_low <= late_high && late_low <= early_high;
        end

endmodule
