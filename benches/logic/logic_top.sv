// ------------------------------------------------------------------
// logic_top.sv  rx_logic with its ports packed for the testbench
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_top (
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic [11:0] lane,
  input  logic [20:0] host,
  output logic [68:0] taps
);

  logic        pd, half, dac_range, si, sq, word_valid, word_clk;
  logic [4:0]  gdc;
  logic [2:0]  gdc2;
  logic [5:0]  dac;
  logic [15:0] sel, word, reg_rdata;

  rx_logic dut (
    .clk_div    (clk_div),
    .rst_n      (rst_n),
    .dout       (lane[7:0]),
    .eout       (lane[11:8]),
    .reg_addr   (host[3:0]),
    .reg_wdata  (host[19:4]),
    .reg_write  (host[20]),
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

  // bit 0 first
  assign taps = {word, reg_rdata, word_clk, word_valid, sq, si, sel, dac_range, dac, gdc2, gdc, half, pd};

endmodule
