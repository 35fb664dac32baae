`timescale 1ns/1ps
module kp_seq_reset;
  localparam real T_CLK = 200.0;
  localparam int FRAME = 10 + 250 + 2 + 8 + 4096 + 2 + 1 + 5 + 1;

  // Two sequencers from power-up, one with start low and one with start high.
  logic clk = 1'b0, rst_n = 1'b1;
  logic [1:0] start = 2'b10;
  logic [11:0] base = '0, col_out = 12'hA5A;
  logic [33:0] outputs [2];
  logic [33:0] unknown [2];
  int unknown_outputs = 0;

  for (genvar k = 0; k < 2; k++) begin : seq
    logic px_rst_n, az, ad, en, rlat, force_w, enw, colon, rd, done;
    logic [11:0] g, word;
    kp_seq dut (.clk, .rst_n, .start(start[k]), .base, .col_out, .px_rst_n, .az, .ad, .en, .rlat,
                .force_w, .enw, .g, .colon, .rd, .word, .done);
    assign outputs[k] = {px_rst_n, az, ad, en, rlat, force_w, enw, g, colon, rd, word, done};
  end

  always #(T_CLK / 2) clk = ~clk;

  function automatic string name(input int i);
    string single [7] = '{"enw", "force_w", "rlat", "en", "ad", "az", "px_rst_n"};
    if (i == 0) return "done";
    if (i <= 12) return $sformatf("word[%0d]", i - 1);
    if (i == 13) return "rd";
    if (i == 14) return "colon";
    if (i <= 26) return $sformatf("g[%0d]", i - 15);
    return single[i - 27];
  endfunction

  // Every output bit is sampled just before each rising edge, in reset and through a frame.
  task automatic watch(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(T_CLK - 1.0);
      for (int k = 0; k < 2; k++)
        for (int i = 0; i < 34; i++)
          if (outputs[k][i] !== 1'b0 && outputs[k][i] !== 1'b1) unknown[k][i] = 1'b1;
    end
  endtask

  initial begin
    unknown[0] = '0;
    unknown[1] = '0;
    #(T_CLK / 4) rst_n = 1'b0;
    watch(3);
    rst_n = 1'b1;
    watch(FRAME + 20);
    for (int k = 0; k < 2; k++) begin
      for (int i = 0; i < 34; i++)
        if (unknown[k][i]) $display("unknown after reset, start %b: %s", start[k], name(i));
      unknown_outputs += $countones(unknown[k]);
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end
endmodule
