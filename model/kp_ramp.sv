`timescale 1ns/1ps
module kp_ramp (
  input  logic        clk, ad, rlat, force_w,   // kp_seq's clock and lines
  input  logic [11:0] base,                     // the window's first code, as given to kp_seq
  output real         v_ramp                    // V
);
  // The bench's ramp: V_TOP, except from AD's rise, where it takes the window's first code, V_TOP
  // less base LSB, then falls one LSB a clock through convert and holds in force; AD's fall takes
  // it back to V_TOP. v_ramp changes only on clock edges, to the ramp's value there, and
  // kp_pixel_model takes it as linear between changes. V_TOP and the LSB come from the
  // kp_pixel_model parameter file (+kp_model=FILE).
  real ramp_top, lsb;
  real start;
  int  cycles;   // clock edges that ended a cycle with AD high and RLAT low
  bit  loaded = 1'b0;

  initial begin
    string file_name, line, name, extra;
    int fd, n;
    real value;
    bit have_top, have_lsb;
    v_ramp = 0.0;
    have_top = 0;
    have_lsb = 0;
    if (!$value$plusargs("kp_model=%s", file_name))
      $fatal(1, "kp_ramp: no parameter file (+kp_model=FILE)");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "kp_ramp: cannot read %s", file_name);
    while ($fgets(line, fd)) begin
      extra = "";
      n = $sscanf(line, "%s %f %s", name, value, extra);
      if (n >= 2 && name == "ramp_top") begin ramp_top = value; have_top = 1; end
      if (n >= 2 && name == "lsb") begin lsb = value; have_lsb = 1; end
    end
    $fclose(fd);
    if (!have_top || !have_lsb) $fatal(1, "kp_ramp: %s gives no ramp_top or lsb", file_name);
    v_ramp = ramp_top;
    cycles = 0;
    loaded = 1'b1;
  end

  // kp_seq's lines are registered on the same edge, so each edge sees the cycle just ended.
  // RLAT falls four cycles before convert; the ramp falls from the edge that ends the first
  // convert cycle and stops on the edge that starts force.
  always @(posedge clk) if (loaded) begin
    if (!ad || rlat) cycles = 0;
    else if (!force_w) begin
      cycles = cycles + 1;
      if (cycles > 4) v_ramp = start - (cycles - 4) * lsb;
    end
  end

  // kp_seq may set AD twice on one edge (a default, then the phase's level): act on changes only
  logic ad_last = 1'b0;
  always @(ad) if (loaded && ad !== ad_last) begin
    ad_last = ad;
    if (ad) begin
      start = ramp_top - base * lsb;
      v_ramp = start;
    end else v_ramp = ramp_top;
  end
endmodule
