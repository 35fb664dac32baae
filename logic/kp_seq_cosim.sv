// kp_seq_cosim: kp_seq as ngspice's d_cosim sees it (Icarus, simulation="ivlng").
// One input vector; outputs in two vectors, because d_cosim carries at most 32 bits a vector
// (seen here: 34 output bits hang the Icarus bridge and lose the top bit through Verilator;
// docs/design-notes.md). In a deck, list each vector's nodes MSB first.
//   din  = {base[11:0], col_out[11:0], start, rst_n, clk}                         27 bits
//   ctl  = {rd, colon, g[11:0], enw, force_w, rlat, en, ad, az, px_rst_n}          21 bits
//   wd   = {done, word[11:0]}                                                      13 bits
// The window length is a parameter: make builds one image for each length the benches use.
`timescale 1ns/1ps
module kp_seq_cosim #(parameter int N_CONV = 4096, parameter int N_INT = 250) (
  input  logic [26:0] din,
  output logic [20:0] ctl,
  output logic [12:0] wd
);
  logic [11:0] word, g;
  logic done, rd, colon, enw, force_w, rlat, en, ad, az, px_rst_n;
  kp_seq #(.N_INT(N_INT), .N_CONV(N_CONV)) u_seq (
    .clk(din[0]), .rst_n(din[1]), .start(din[2]), .col_out(din[14:3]), .base(din[26:15]),
    .px_rst_n, .az, .ad, .en, .rlat, .force_w, .enw, .g, .colon, .rd, .word, .done);
  assign ctl = {rd, colon, g, enw, force_w, rlat, en, ad, az, px_rst_n};
  assign wd  = {done, word};
endmodule
