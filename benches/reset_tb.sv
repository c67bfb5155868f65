// ------------------------------------------------------------------
// reset_tb.sv  rx_logic outputs under reset with clk_div stopped
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb #(
    parameter bit CLOCK_LEVEL = 1'b0
);

    logic        clk_div;
    logic        rst_n;
    logic [7:0]  dout;
    logic [3:0]  eout;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_write;
    logic [15:0] reg_rdata;
    logic        pd, half, dac_range, si, sq, word_valid, word_clk;
    logic [4:0]  gdc;
    logic [2:0]  gdc2;
    logic [5:0]  dac;
    logic [15:0] sel, word;

    rx_logic dut (
        .clk_div    (clk_div),
        .rst_n      (rst_n),
        .dout       (dout),
        .eout       (eout),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata),
        .pd         (pd),
        .half       (half),
        .gdc        (gdc),
        .gdc2       (gdc2),
        .dac        (dac),
        .dac_range  (dac_range),
        .sel        (sel),
        .si         (si),
        .sq         (sq),
        .word       (word),
        .word_valid (word_valid),
        .word_clk   (word_clk)
    );

    // clock never toggles; reset falls from unknown with no edge on clk_div
    initial begin
        clk_div   = CLOCK_LEVEL;
        dout      = '0;
        eout      = '0;
        reg_addr  = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
        #5  rst_n = 1'b0;
        #15;
        $display("output reg_rdata %0d %b", $bits(reg_rdata), reg_rdata);
        $display("output pd %0d %b", $bits(pd), pd);
        $display("output half %0d %b", $bits(half), half);
        $display("output gdc %0d %b", $bits(gdc), gdc);
        $display("output gdc2 %0d %b", $bits(gdc2), gdc2);
        $display("output dac %0d %b", $bits(dac), dac);
        $display("output dac_range %0d %b", $bits(dac_range), dac_range);
        $display("output sel %0d %b", $bits(sel), sel);
        $display("output si %0d %b", $bits(si), si);
        $display("output sq %0d %b", $bits(sq), sq);
        $display("output word %0d %b", $bits(word), word);
        $display("output word_valid %0d %b", $bits(word_valid), word_valid);
        $display("output word_clk %0d %b", $bits(word_clk), word_clk);
        $display("done");
        $finish;
    end

endmodule
