// ------------------------------------------------------------------
// rx_gearbox.sv  8:16 gearbox and word clock
// ------------------------------------------------------------------
module rx_gearbox (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic        valid,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        word_clk
);

    logic [7:0] first;

    // word and word_valid move with the falling edge of word_clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word_clk   <= 1'b0;
            first      <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word_clk <= !word_clk;
            if (word_clk) begin
                word       <= {data, first};
                word_valid <= valid;
            end else begin
                first <= data;
            end
        end

endmodule
