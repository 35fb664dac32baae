`timescale 1ns/1ps
module kp_seq_bench;
  localparam real T_CLK = 200.0;
  localparam int N_INT = 250, N_CONV = 4096, EN_LEAD = 8;
  localparam int SAMPLE = N_INT, PEDESTAL = SAMPLE + 2, CONVERT = PEDESTAL + 8,
                 FORCE = CONVERT + N_CONV, PARK = FORCE + 2, READ = PARK + 1, FRAME = READ + 5;
  localparam int INPUTS = 6, FRAMES = 2 * INPUTS;
  // The word less the ideal code is the conversion's offset, set by the comparator's offset and
  // delay and held to 40 LSB before correction.
  localparam real OFFSET_LIMIT = 40.0;

  // sequencer, ramp and pixel
  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  logic [11:0] base = '0;
  logic px_rst_n, az, ad, en, rlat, force_w, enw, colon, rd, done;
  logic [11:0] g, word, col_out;
  real v_ramp, v_int, i_supply;
  real i_det = 0.0;

  kp_seq #(.N_INT(N_INT), .N_CONV(N_CONV)) sequencer (
    .clk, .rst_n, .start, .base, .col_out, .px_rst_n, .az, .ad, .en, .rlat, .force_w, .enw, .g,
    .colon, .rd, .word, .done);
  kp_ramp ramp (.clk, .ad, .rlat, .force_w, .base, .v_ramp);
  kp_pixel_model pixel (
    .rst_n(px_rst_n), .az, .ad, .en, .rlat, .force_w, .enw, .colon, .rd, .g, .v_ramp, .i_det,
    .col_out, .v_int, .i_supply);

  always #(T_CLK / 2) clk = ~clk;

  function automatic logic [11:0] gray(input int b);
    return 12'(b) ^ (12'(b) >> 1);
  endfunction

  int failures = 0;
  task automatic fail(input string what);
    failures++;
    $display("failure: %s", what);
  endtask

  // the model's ramp and reset level
  real ramp_top, lsb, reset_level;

  task automatic read_parameters;
    string file_name, line, name;
    int fd;
    real value;
    bit [2:0] found;
    if (!$value$plusargs("kp_model=%s", file_name)) $fatal(1, "kp_seq_bench: no +kp_model=FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "kp_seq_bench: cannot read %s", file_name);
    found = '0;
    while ($fgets(line, fd))
      if ($sscanf(line, "%s %f", name, value) == 2) begin
        if (name == "ramp_top") begin ramp_top = value; found[0] = 1'b1; end
        if (name == "lsb") begin lsb = value; found[1] = 1'b1; end
        if (name == "reset_level") begin reset_level = value; found[2] = 1'b1; end
      end
    $fclose(fd);
    if (found != 3'b111) $fatal(1, "kp_seq_bench: %s lacks ramp_top, lsb or reset_level", file_name);
  endtask

  // The probe is a second sequencer, ramp and pixel. A probe frame stops once AD rises, or
  // converts and reads its word when asked to.
  logic probe_rst_n = 1'b0, probe_start = 1'b0;
  logic probe_px_rst_n, probe_az, probe_ad, probe_en, probe_rlat, probe_force_w, probe_enw,
        probe_colon, probe_rd, probe_done;
  logic [11:0] probe_g, probe_word, probe_col_out;
  real probe_ramp, probe_v_int, probe_i_supply;
  real probe_i_det = 0.0;

  kp_seq #(.N_INT(N_INT), .N_CONV(N_CONV)) probe_sequencer (
    .clk, .rst_n(probe_rst_n), .start(probe_start), .base, .col_out(probe_col_out),
    .px_rst_n(probe_px_rst_n), .az(probe_az), .ad(probe_ad), .en(probe_en), .rlat(probe_rlat),
    .force_w(probe_force_w), .enw(probe_enw), .g(probe_g), .colon(probe_colon), .rd(probe_rd),
    .word(probe_word), .done(probe_done));
  kp_ramp probe_ramp_source (
    .clk, .ad(probe_ad), .rlat(probe_rlat), .force_w(probe_force_w), .base, .v_ramp(probe_ramp));
  kp_pixel_model probe (
    .rst_n(probe_px_rst_n), .az(probe_az), .ad(probe_ad), .en(probe_en), .rlat(probe_rlat),
    .force_w(probe_force_w), .enw(probe_enw), .colon(probe_colon), .rd(probe_rd), .g(probe_g),
    .v_ramp(probe_ramp), .i_det(probe_i_det), .col_out(probe_col_out), .v_int(probe_v_int),
    .i_supply(probe_i_supply));

  // V(INT) as AZ opened, and the word when converted
  task automatic probe_frame(input real current, input bit convert, output real v_az,
                             output int word);
    probe_i_det = current;
    @(negedge clk);
    probe_rst_n = 1'b1;
    probe_start = 1'b1;
    do @(posedge clk); while (!(probe_ad === 1'b1 && probe_az === 1'b0));
    #(T_CLK / 2);
    v_az = probe.v_az;
    word = -1;
    if (convert) begin
      @(posedge probe_done);
      #(T_CLK / 2);
      word = probe_word;
    end
    probe_start = 1'b0;
    probe_rst_n = 1'b0;
  endtask

  // the detector current that gives V(INT) = target as AZ opens
  task automatic current_for(input real target, output real current);
    real low, high, v_az;
    int word;
    low = 0.0;
    high = 1.0e-6;
    repeat (24) begin
      current = 0.5 * (low + high);
      probe_frame(current, 1'b0, v_az, word);
      if (v_az > target) low = current; else high = current;
    end
  endtask

  // the least current between two that reads code K or more
  task automatic code_edge(input int code, input real low, input real high, input int steps,
                           output real current);
    real v_az;
    int word;
    repeat (steps) begin
      current = 0.5 * (low + high);
      probe_frame(current, 1'b1, v_az, word);
      if (word < code) low = current; else high = current;
    end
    current = high;
  endtask

  // Code K's middle lies halfway in current between the model's own edges of K, since V(INT) is
  // close to linear in the current over one code. The first edge lies within the offset limit of
  // the ideal code, and the second within two codes of the first.
  task automatic mid_code(input int code, output real current);
    real low, high, below, above;
    current_for(ramp_top - (code - OFFSET_LIMIT) * lsb, low);
    current_for(ramp_top - (code + 1 + OFFSET_LIMIT) * lsb, high);
    code_edge(code, low, high, 13, below);
    code_edge(code + 1, below, below + 2.0 * (high - low) / (2.0 * OFFSET_LIMIT + 1.0), 7, above);
    current = 0.5 * (below + above);
    $display("code %0d: %0.5e A to %0.5e A", code, below, above);
  endtask

  // inputs, each converted in two frames back to back
  string input_name [INPUTS] = '{"dark", "midscale", "bright", "over-range",
                                  "Gray 101010101010", "Gray 010101010101"};
  real   input_current [INPUTS];
  int    exact_word [INPUTS] = '{-1, -1, -1, 4095, 3276, 1638};

  // line levels of each cycle of a frame, counted from RST_N's rise
  typedef struct packed {
    logic rst_n, az, ad, en, rlat, force_w, enw, colon, rd;
    logic [11:0] g;
  } lines_t;
  localparam lines_t RESET_LINES = {1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 12'd0};

  localparam int RESET_PHASE = 0, INTEGRATE_PHASE = 1, SAMPLE_PHASE = 2, PEDESTAL_PHASE = 3,
                 CONVERT_PHASE = 4, FORCE_PHASE = 5, PARK_PHASE = 6, READ_PHASE = 7;
  string phase_name [8] = '{"reset", "integrate", "sample", "pedestal", "convert", "force", "park",
                            "read"};
  string line_name [10] = '{"G", "RD", "COLON", "ENW", "FORCE", "RLAT", "EN", "AD", "AZ", "RST_N"};

  function automatic int phase_of(input int c);
    if (c < 0 || c >= FRAME) return RESET_PHASE;
    if (c < SAMPLE) return INTEGRATE_PHASE;
    if (c < PEDESTAL) return SAMPLE_PHASE;
    if (c < CONVERT) return PEDESTAL_PHASE;
    if (c < FORCE) return CONVERT_PHASE;
    if (c < PARK) return FORCE_PHASE;
    if (c < READ) return PARK_PHASE;
    return READ_PHASE;
  endfunction

  // a cycle counted from its phase's start
  function automatic int phase_cycle(input int c);
    int start [8] = '{FRAME, 0, SAMPLE, PEDESTAL, CONVERT, FORCE, PARK, READ};
    return c - start[phase_of(c)];
  endfunction

  function automatic lines_t expected(input int c);
    lines_t l;
    int k;
    l = RESET_LINES;
    if (c < 0 || c >= FRAME) return l;
    l.rst_n = 1;
    l.rlat = 0;
    case (phase_of(c))
      INTEGRATE_PHASE: begin l.rlat = 1; l.en = c >= SAMPLE - EN_LEAD; end
      SAMPLE_PHASE: begin
        k = c - SAMPLE;
        l.az = 0; l.ad = k == 1; l.en = 1; l.rlat = 1; l.enw = 1;
      end
      PEDESTAL_PHASE: begin
        k = c - PEDESTAL;
        l.az = 0; l.ad = 1; l.en = k != 0; l.rlat = k <= 3; l.enw = 1;
      end
      CONVERT_PHASE: begin
        l.az = 0; l.ad = 1; l.en = 1; l.enw = 1; l.g = gray(base + c - CONVERT);
      end
      FORCE_PHASE: begin
        l.az = 0; l.ad = 1; l.en = 1; l.force_w = 1; l.enw = 1; l.g = gray(base + N_CONV - 1);
      end
      PARK_PHASE: l.enw = 1;
      READ_PHASE: begin l.colon = 1; l.rd = c > READ; end
    endcase
    return l;
  endfunction

  // each line's level, sampled 1 ns after each rising edge
  lines_t seen, seen_last;
  logic [11:0] step;
  logic gray_reported;
  logic [11:0] word_last;
  logic done_last;
  int   frame = -1, cycle = -1, reset_run = 0;
  real  t_rd = -1.0, t_word = -1.0, t_done = -1.0;
  real  v_az_seen [FRAMES];
  logic [9:0] reported;    // lines already reported in this frame and phase
  int   reported_phase;

  task automatic check_lines;
    lines_t want;
    logic [9:0] wrong;
    want = expected(cycle);
    if (phase_of(cycle) != reported_phase) begin
      reported = '0;
      reported_phase = phase_of(cycle);
    end
    wrong = {seen.rst_n !== want.rst_n, seen.az !== want.az, seen.ad !== want.ad,
             seen.en !== want.en, seen.rlat !== want.rlat, seen.force_w !== want.force_w,
             seen.enw !== want.enw, seen.colon !== want.colon, seen.rd !== want.rd,
             seen.g !== want.g};
    for (int k = 0; k < 10; k++)
      if (wrong[k] && !reported[k]) begin
        reported[k] = 1'b1;
        if (k == 0)
          fail($sformatf("frame %0d, %s cycle %0d: G %b, expected %b", frame,
                         phase_name[phase_of(cycle)], phase_cycle(cycle), seen.g, want.g));
        else
          fail($sformatf("frame %0d, %s cycle %0d: %s %b, expected %b", frame,
                         phase_name[phase_of(cycle)], phase_cycle(cycle), line_name[k],
                         seen[k + 11], want[k + 11]));
      end
  endtask

  always @(posedge clk) begin
    #1.0;
    seen = {px_rst_n, az, ad, en, rlat, force_w, enw, colon, rd, g};
    // a frame starts where RST_N rises, after at least ten reset cycles
    if (seen.rst_n === 1'b1 && seen_last.rst_n === 1'b0) begin
      frame++;
      if (frame > 0 && cycle < FRAME)
        fail($sformatf("frame %0d started %0d cycles into frame %0d", frame, cycle, frame - 1));
      if (reset_run < 10) fail($sformatf("frame %0d: reset lasted %0d cycles", frame, reset_run));
      if (frame > 0) $display("frame %0d: reset %0d cycles", frame, reset_run);
      cycle = 0;
      reported_phase = -1;
      t_rd = -1.0;
    end else if (frame >= 0) cycle++;
    reset_run = seen.rst_n === 1'b0 ? reset_run + 1 : 0;
    if (frame >= 0 && frame < FRAMES) begin
      check_lines();
      // Gray one bit a clock, reported once a frame
      step = seen.g ^ seen_last.g;
      if (cycle == CONVERT) gray_reported = 1'b0;
      if (phase_of(cycle) == CONVERT_PHASE && cycle > CONVERT && $countones(step) != 1 &&
          !gray_reported) begin
        gray_reported = 1'b1;
        fail($sformatf("frame %0d, convert cycle %0d: Gray %b after %b", frame, cycle - CONVERT,
                       seen.g, seen_last.g));
      end
      if (cycle == PEDESTAL) v_az_seen[frame] = pixel.v_az;
      if (cycle > READ && seen.rd === 1'b1 && seen_last.rd === 1'b0) t_rd = $realtime - 1.0;
      if (word !== word_last) t_word = $realtime - 1.0;
      if (done === 1'b1 && done_last !== 1'b1) begin
        t_done = $realtime - 1.0;
        check_word();
      end
    end
    seen_last = seen;
    word_last = word;
    done_last = done;
  end

  // The word is captured 0.8 us after RD rises, on the edge that raises DONE. A word equal to the
  // last frame's shows no capture edge, so only DONE's edge is timed then.
  int words = 0;
  task automatic check_word;
    int n;
    real ideal, offset;
    n = frame / 2;
    words++;
    if (t_rd < 0.0)
      fail($sformatf("frame %0d: RD did not rise in the read", frame));
    else if (t_done - t_rd < 799.99 || t_done - t_rd > 800.01)
      fail($sformatf("frame %0d: DONE %0.1f ns after RD rose, expected 800", frame, t_done - t_rd));
    if (t_rd >= 0.0 && t_word > t_rd && (t_word < t_done - 0.01 || t_word > t_done + 0.01))
      fail($sformatf("frame %0d: word captured %0.1f ns after RD rose, expected 800", frame,
                     t_word - t_rd));
    ideal = base + (ramp_top - base * lsb - v_az_seen[frame]) / lsb;
    $display("frame %0d, %s: word %0d, ideal %0.2f", frame, input_name[n], word, ideal);
    if (exact_word[n] >= 0) begin
      if (word !== 12'(exact_word[n]))
        fail($sformatf("frame %0d, %s: word %0d, expected %0d", frame, input_name[n], word,
                       exact_word[n]));
    end else if ($isunknown(word) || word - ideal > OFFSET_LIMIT || word - ideal < -OFFSET_LIMIT)
      fail($sformatf("frame %0d, %s: word %0d, ideal %0.2f", frame, input_name[n], word, ideal));
  endtask

  initial begin
    real v_az;
    int word;
    #(T_CLK / 4) rst_n = 1'b0;
    read_parameters();
    // The model's first EN after power-up kicks INT harder, so the probe's first frame is spent.
    probe_frame(0.0, 1'b0, v_az, word);
    // Dark, midscale and bright sit 0.05, 0.5 and 0.8 V below the reset level as AZ opens. The
    // over-range pixel takes ten times the current that swings the full 1.0 V.
    current_for(reset_level - 0.05, input_current[0]);
    current_for(reset_level - 0.5, input_current[1]);
    current_for(reset_level - 0.8, input_current[2]);
    current_for(ramp_top - 1.0, input_current[3]);
    input_current[3] = 10.0 * input_current[3];
    mid_code(exact_word[4], input_current[4]);
    mid_code(exact_word[5], input_current[5]);
    for (int n = 0; n < INPUTS; n++) begin
      probe_frame(input_current[n], 1'b0, v_az, word);
      $display("%s: i_det %0.4e A, V(INT) %0.6f V as AZ opens", input_name[n], input_current[n],
               v_az);
    end

    // two frames of each input, start held, the current changing while the pixel is in reset
    i_det = input_current[0];
    #(2 * T_CLK) rst_n = 1'b1;
    #(2 * T_CLK) start = 1'b1;
    for (int f = 1; f < FRAMES; f++) begin
      @(posedge done);
      #(T_CLK / 2);
      i_det = input_current[f / 2];
    end
    @(posedge done);
    #(20 * T_CLK);
    if (words != FRAMES) fail($sformatf("%0d words read, expected %0d", words, FRAMES));
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
