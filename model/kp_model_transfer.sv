`timescale 1ns/1ps
module kp_model_transfer #(parameter int N_CONV = 4096, parameter int N_INT = 250,
                           parameter int PIXELS = 64, parameter int TRACE = -1);
  // kp_seq, the bench's ramp and PIXELS pixel models side by side, frame after frame with start
  // held. +inputs=FILE gives one line a frame: its window's first code, then each pixel's
  // detector current (A). +out=FILE gets one line a pixel and frame: frame, pixel, detector
  // current, V(INT) as AZ opened, the word read, the frame's supply charge from reset to capture,
  // the pixel's own charge over convert (C), and the code that the bus carried at WRT's fall
  // before it was rounded down (codes from the window's first, the bus's delay taken off). Pixel
  // TRACE's charges at every clock edge go to +trace=FILE.
  localparam real T_CLK = 200.0;   // ns, kp_seq_cosim's clock
  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  logic [11:0] base, word, g;
  logic done, rd, colon, enw, force_w, rlat, en, ad, az, px_rst_n;
  real v_ramp;
  real i_det [0:PIXELS-1];
  logic [11:0] col [0:PIXELS-1];
  real v_int [0:PIXELS-1];
  real i_supply [0:PIXELS-1];
  event frame_start, convert_start, convert_end, capture;
  int fd_in, fd_out, fd_trace, frames, frame;
  string in_name, out_name, trace_name;

  kp_seq #(.N_INT(N_INT), .N_CONV(N_CONV)) u_seq (
    .clk, .rst_n, .start, .base, .col_out(col[0]), .px_rst_n, .az, .ad, .en, .rlat, .force_w,
    .enw, .g, .colon, .rd, .word, .done);
  kp_ramp u_ramp (.clk, .ad, .rlat, .force_w, .base, .v_ramp);

  function automatic logic [11:0] gray2bin(input logic [11:0] gr);
    logic [11:0] b;
    b[11] = gr[11];
    for (int i = 10; i >= 0; i--) b[i] = b[i+1] ^ gr[i];
    return b;
  endfunction

  for (genvar k = 0; k < PIXELS; k++) begin : pixel
    kp_pixel_model u (.rst_n(px_rst_n), .az, .ad, .en, .rlat, .force_w, .enw, .colon, .rd, .g,
                      .v_ramp, .i_det(i_det[k]), .col_out(col[k]), .v_int(v_int[k]),
                      .i_supply(i_supply[k]));
    real total_start, pixel_start, convert_time;

    // the models keep their charges up to their last change of current
    function automatic real total_now();
      return u.charge + u.i_supply * ($realtime * 1.0e-9 - u.charge_t);
    endfunction
    function automatic real pixel_now();
      return u.pixel_charge + u.i_pixel * ($realtime * 1.0e-9 - u.charge_t);
    endfunction

    always @(frame_start) total_start = total_now();
    always @(convert_start) begin
      pixel_start = pixel_now();
      convert_time = $realtime * 1.0e-9;
    end
    always @(convert_end) pixel_start = pixel_now() - pixel_start;
    always @(capture)
      $fdisplay(fd_out, "%0d %0d %.6e %.9f %0d %.6e %.6e %.6f", frame, k, i_det[k], u.v_az,
                gray2bin(col[k]), total_now() - total_start, pixel_start,
                base + (u.write_fall - u.column_bus_delay - convert_time) / (T_CLK * 1.0e-9));
    if (k == TRACE) begin : trace
      always @(posedge clk) if (fd_trace != 0)
        $fdisplay(fd_trace, "%0d %.4f %.9e %.9e", frame, $realtime, total_now(), pixel_now());
    end
  end

  task automatic next_inputs;
    int n;
    real value;
    n = $fscanf(fd_in, "%f", value);
    if (n != 1) begin
      frames = frame;
      return;
    end
    base = 12'($rtoi(value));
    for (int k = 0; k < PIXELS; k++) begin
      n = $fscanf(fd_in, "%f", value);
      if (n != 1) $fatal(1, "kp_model_transfer: %s ends inside frame %0d", in_name, frame);
      i_det[k] = value;
    end
  endtask

  initial begin
    if (!$value$plusargs("inputs=%s", in_name)) $fatal(1, "kp_model_transfer: no +inputs=FILE");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "kp_model_transfer: no +out=FILE");
    fd_in = $fopen(in_name, "r");
    if (fd_in == 0) $fatal(1, "kp_model_transfer: cannot read %s", in_name);
    fd_out = $fopen(out_name, "w");
    if (fd_out == 0) $fatal(1, "kp_model_transfer: cannot write %s", out_name);
    fd_trace = 0;
    if (TRACE >= 0) begin
      if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "kp_model_transfer: no +trace=FILE");
      fd_trace = $fopen(trace_name, "w");
    end
    frames = 1 << 30;
    frame = 0;
    base = '0;
    for (int k = 0; k < PIXELS; k++) i_det[k] = 0.0;
    next_inputs();
    if (frames == 0) $fatal(1, "kp_model_transfer: %s holds no frame", in_name);
    #1 rst_n = 1'b0;
    #49 rst_n = 1'b1;
    #100 start = 1'b1;
  end

  // kp_seq_cosim's clock: the first rising edge at 300 ns
  initial begin
    #(300.0 - T_CLK / 2);
    forever #(T_CLK / 2) clk = ~clk;
  end

  // kp_seq's registered lines change on these same edges
  always @(posedge clk) begin
    if (u_seq.st_n == u_seq.S_RESET && u_seq.st != u_seq.S_RESET) ->frame_start;
    if (u_seq.st == u_seq.S_PED && u_seq.cnt == 13'd7) ->convert_start;
    if (u_seq.st == u_seq.S_CONV && u_seq.cnt == 13'(N_CONV - 1)) ->convert_end;
    if (u_seq.st == u_seq.S_READ && u_seq.cnt == 13'd4) ->capture;
  end

  always @(posedge done) begin
    #0.01;
    frame = frame + 1;
    next_inputs();
    if (frame >= frames) begin
      $fclose(fd_out);
      if (fd_trace != 0) $fclose(fd_trace);
      $finish;
    end
  end
endmodule
