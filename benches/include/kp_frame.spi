* Kaipix bench harness: one frame of the pixel and column, sequenced by kp_seq through d_cosim.
* Included by the frame decks (typ, overrange, linearity, window, mc_write, fpn). Before including
* it a deck sets .param n_int, n_conv (matching its sequencer image), base (first code of the
* convert phase), idet (detector current) and vrst_v (reset level), after including kp_bias.spi,
* and defines the model kpseq.
* signoff gives {vdd}, the temperature, the corner's models and the cells.
*
* Bench levels (architecture, "Levels above"; values in benches/include/kp_bias.spi):
* every reference and bias comes from its own source through a series resistance (1 kOhm).

.param t0 = 300n              $ the clock edge that starts the frame (start is seen there)
.param tconv = 't0 + (20 + n_int)*tclk'   $ reset 10 + integrate n_int + sample 2 + pedestal 8
.param tforce = 'tconv + n_conv*tclk'
.param tpark = 'tforce + 2*tclk'
.param tcap = 'tpark + 5*tclk'           $ the edge that ends read cycle 4 (capture)
.param tend = 'tpark + 7*tclk'
.param vw0 = 'vtop - base*lsb'           $ the ramp at the window's first code

.include benches/include/kp_sources.spi

* Ramp: holds the window's first level through sample and pedestal, falls one LSB a code through
* convert, holds its last level through force, returns to V_TOP for park and read.
VRAMPs ramp_s 0 pwl(0 {vw0} {tconv} {vw0} {tforce} {vw0 - n_conv*lsb}
+ {tpark} {vw0 - n_conv*lsb} {tpark + 20n} {vtop})
RRAMP  ramp_s ramp 1k

.include benches/include/kp_chain.spi

* The sequencer: clock, its own reset (one falling edge), start, and the window's first code.
VCLK  clk 0 pulse(0 {vdd} 100n 2n 2n 98n 200n)
VSRST srst 0 pwl(0 {vdd} 20n {vdd} 22n 0 50n 0 52n {vdd})
VSTART start 0 pwl(0 0 150n 0 152n {vdd})
VB0  nb0  0 {vdd*(floor(base/1)    - 2*floor(base/2))}
VB1  nb1  0 {vdd*(floor(base/2)    - 2*floor(base/4))}
VB2  nb2  0 {vdd*(floor(base/4)    - 2*floor(base/8))}
VB3  nb3  0 {vdd*(floor(base/8)    - 2*floor(base/16))}
VB4  nb4  0 {vdd*(floor(base/16)   - 2*floor(base/32))}
VB5  nb5  0 {vdd*(floor(base/32)   - 2*floor(base/64))}
VB6  nb6  0 {vdd*(floor(base/64)   - 2*floor(base/128))}
VB7  nb7  0 {vdd*(floor(base/128)  - 2*floor(base/256))}
VB8  nb8  0 {vdd*(floor(base/256)  - 2*floor(base/512))}
VB9  nb9  0 {vdd*(floor(base/512)  - 2*floor(base/1024))}
VB10 nb10 0 {vdd*(floor(base/1024) - 2*floor(base/2048))}
VB11 nb11 0 {vdd*(floor(base/2048) - 2*floor(base/4096))}

* Bridges with stated 2 ns edges (tool notes: XSPICE defaults to 1 ns).
.model kp_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model kp_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
* Vectors MSB first: din = {base, col_out, start, rst_n, clk}; then ctl and wd, which d_cosim
* takes as one output list, port after port (logic/kp_seq_cosim.sv).
ASEQIN [nb11 nb10 nb9 nb8 nb7 nb6 nb5 nb4 nb3 nb2 nb1 nb0
+ out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0 start srst clk]
+ [d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_o11 d_o10 d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_start d_srst d_clk] kp_adc
ASEQ [d_b11 d_b10 d_b9 d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0
+ d_o11 d_o10 d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_start d_srst d_clk]
+ [d_rd d_colon d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_enw d_force d_rlat d_en d_ad d_az d_rstn
+ d_done d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] kpseq
ASEQOUT [d_rd d_colon d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_enw d_force d_rlat d_en d_ad d_az d_rstn
+ d_done d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [rd colon g11 g10 g9 g8 g7 g6 g5 g4 g3 g2 g1 g0 enw force rlat en ad az rst_n
+ done w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] kp_dac

* Values the control scripts read (benches/include/kp_frame_meas.ctl).
.csparam vdd_c = {vdd}
.csparam vbl_c = {vbl}
.csparam lsb_c = {lsb}
.csparam base_c = {base}
.csparam tconv_c = {tconv}
.csparam tforce_c = {tforce}
.csparam tend_c = {tend}
.csparam nconv_c = {n_conv}
.csparam vtop_c = {vtop}
