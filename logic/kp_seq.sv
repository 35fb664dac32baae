// Every output is a register, so no combinational glitch ever reaches the pixel or the bus.
`timescale 1ns/1ps
module kp_seq #(
  parameter int N_RESET = 10,    // reset cycles
  parameter int N_INT   = 250,   // integrate cycles (bench value)
  parameter int N_CONV  = 4096   // convert cycles; a windowed bench builds a shorter sequencer
) (
  input  logic        clk,
  input  logic        rst_n,     // asynchronous reset of the sequencer itself
  input  logic        start,     // a rising level starts one frame; held high it repeats frames
  input  logic [11:0] base,      // first code of the convert phase: 0 in the product; a windowed
                                 // bench gives its window's first code, so the bus carries the real
                                 // Gray pattern of those codes
  input  logic [11:0] col_out,   // kp_column OUT[11:0], Gray, sampled at the end of read cycle 5
  output logic        px_rst_n,  // pixel RST_N
  output logic        az, ad, en, rlat, force_w,
  output logic        enw,       // Gray drivers enabled
  output logic [11:0] g,         // Gray code driven on the bus
  output logic        colon, rd,
  output logic [11:0] word,      // binary word read back
  output logic        done       // word valid (one frame finished)
);
  typedef enum logic [3:0] {S_IDLE, S_RESET, S_INT, S_SAMPLE, S_PED, S_CONV, S_FORCE, S_PARK,
                            S_READ, S_DONE} state_t;
  // Cycles that the comparator is on before AZ opens. Parked, its tail node NT drifts down by an
  // amount that depends on how long it was parked (0 V after power-up); from 0 V it settles within
  // 10 mV in about 0.5 us on the extracted core (sf), and any motion of NT after AZ opens couples
  // into VX through the input device's gate.
  localparam int EN_LEAD = 8;
  state_t      st;
  logic [12:0] cnt;      // cycle count within a phase
  logic [11:0] code;     // binary code on the bus during convert (base + cycle)

  function automatic logic [11:0] bin2gray(input logic [11:0] b);
    return b ^ (b >> 1);
  endfunction
  function automatic logic [11:0] gray2bin(input logic [11:0] gr);
    logic [11:0] b;
    b[11] = gr[11];
    for (int i = 10; i >= 0; i--) b[i] = b[i+1] ^ gr[i];
    return b;
  endfunction

  // Length of each phase, in cycles.
  function automatic logic [12:0] len(input state_t s);
    case (s)
      S_RESET:  return 13'(N_RESET);
      S_INT:    return 13'(N_INT);
      S_SAMPLE: return 13'd2;
      S_PED:    return 13'd8;
      S_CONV:   return 13'(N_CONV);
      S_FORCE:  return 13'd2;
      S_PARK:   return 13'd1;
      S_READ:   return 13'd5;
      default:  return 13'd1;
    endcase
  endfunction

  function automatic state_t nxt(input state_t s);
    case (s)
      S_RESET:  return S_INT;
      S_INT:    return S_SAMPLE;
      S_SAMPLE: return S_PED;
      S_PED:    return S_CONV;
      S_CONV:   return S_FORCE;
      S_FORCE:  return S_PARK;
      S_PARK:   return S_READ;
      S_READ:   return S_DONE;
      default:  return S_IDLE;
    endcase
  endfunction

  // The next state; the outputs are decoded from it and registered, so each phase's levels
  // change on the clock edge that enters it.
  state_t      st_n;
  logic [12:0] cnt_n;
  always_comb begin
    st_n = st; cnt_n = cnt;
    case (st)
      S_IDLE: if (start) begin st_n = S_RESET; cnt_n = '0; end
      S_DONE: if (start) begin st_n = S_RESET; cnt_n = '0; end else st_n = S_IDLE;
      default:
        if (cnt == len(st) - 13'd1) begin st_n = nxt(st); cnt_n = '0; end
        else cnt_n = cnt + 13'd1;
    endcase
  end

  logic [11:0] code_n;
  always_comb begin
    // The binary code runs base .. base+N_CONV-1 in convert and holds its last value in force.
    code_n = code;
    if (st == S_PED && cnt == 13'd7) code_n = base;
    else if (st == S_CONV && cnt != 13'(N_CONV - 1)) code_n = code + 12'd1;
  end

  // Phase state, cycle count and code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_IDLE; cnt <= '0; code <= '0;
    end else begin
      st <= st_n; cnt <= cnt_n; code <= code_n;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      px_rst_n <= 1'b0; az <= 1'b1; ad <= 1'b0; en <= 1'b0; rlat <= 1'b1; force_w <= 1'b0;
      enw <= 1'b0; g <= '0; colon <= 1'b0; rd <= 1'b0; word <= '0; done <= 1'b0;
    end else begin
      // Defaults: the idle (reset) levels.
      px_rst_n <= 1'b0; az <= 1'b1; ad <= 1'b0; en <= 1'b0; rlat <= 1'b1; force_w <= 1'b0;
      enw <= 1'b0; g <= '0; colon <= 1'b0; rd <= 1'b0;
      case (st_n)
        S_RESET: ;
        S_INT: begin
          px_rst_n <= 1'b1;
          en <= (cnt_n >= 13'(N_INT - EN_LEAD));    // comparator on before AZ opens
        end
        S_SAMPLE: begin
          px_rst_n <= 1'b1; az <= 1'b0; en <= 1'b1;
          ad <= (cnt_n == 13'd1);                    // AZ opens one cycle before AD
          enw <= 1'b1; g <= '0;
        end
        S_PED: begin
          px_rst_n <= 1'b1; az <= 1'b0; ad <= 1'b1;
          en   <= (cnt_n != 13'd0);                  // cycle 1: EN low parks both stage outputs
                                                     // after AD has moved VX
          rlat <= (cnt_n <= 13'd3);                  // latch held clear until EN has settled
          enw <= 1'b1; g <= '0;
        end
        S_CONV: begin
          px_rst_n <= 1'b1; az <= 1'b0; ad <= 1'b1; en <= 1'b1; rlat <= 1'b0;
          enw <= 1'b1; g <= bin2gray(code_n);
        end
        S_FORCE: begin
          px_rst_n <= 1'b1; az <= 1'b0; ad <= 1'b1; en <= 1'b1; rlat <= 1'b0; force_w <= 1'b1;
          enw <= 1'b1; g <= bin2gray(code_n);        // the last code (4095 on a whole ramp)
        end
        S_PARK: begin
          px_rst_n <= 1'b1; rlat <= 1'b0;
          enw <= 1'b1; g <= '0;                      // every line to VBL before the read
        end
        S_READ: begin
          px_rst_n <= 1'b1; rlat <= 1'b0;
          colon <= 1'b1;
          rd <= (cnt_n >= 13'd1);                    // RD in read cycles 2-5
        end
        S_DONE, S_IDLE: ;
        default: ;
      endcase
      // Capture at the end of read cycle 5, 0.8 us after RD rises.
      if (st == S_READ && cnt == 13'd4) word <= gray2bin(col_out);
      done <= (st_n == S_DONE) ? 1'b1 : (st_n == S_RESET ? 1'b0 : done);
    end
  end
endmodule
