.param tmax = 50n             $ longest step: a quarter code (design notes 66)
.param t0 = 300n              $ the first clock edge: start is seen there
.param tconv = 't0 + (20 + n_int)*tclk'   $ reset 10 + integrate n_int + sample 2 + pedestal 8
.param tforce = 'tconv + n_conv*tclk'
.param tpark = 'tforce + 2*tclk'
.param trd = 'tpark + 2*tclk'            $ RD rises: read cycle 2
.param tcap = 'tpark + 6*tclk'           $ OUT captured: the edge that ends read cycle 5
.param tframe = 'tcap - t0 + tclk'       $ one frame, edge to edge (done, then the next reset)
.param tend = 'tcap + 60n'
.param vw0 = 'vtop - base*lsb'           $ the ramp at the window's first code

* Only what the measurements read: a whole ramp otherwise keeps some 2 GB of vectors.
.save v(az) v(ramp) v(vref_s) v(vref) v(xpix.int) v(xpix.vx) v(xpix.wrt) i(vddp)
+ v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(bus8) v(bus9) v(bus10) v(bus11)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11)

.include benches/include/kp_sources.spi

* Ramp: holds the window's first level through sample and pedestal, falls one LSB a code through
* convert, holds its last level through force, returns to V_TOP for park and read.
VRAMPs ramp_s 0 pwl(0 {vw0} {tconv} {vw0} {tforce} {vw0 - n_conv*lsb}
+ {tpark} {vw0 - n_conv*lsb} {tpark + 20n} {vtop})
RRAMP  ramp_s ramp 1k

* The sequence: kp_seq's outputs, from Icarus (logic/kp_seq_cosim.sv) through d_source. A deck
* names its vector file in the model kpseq; frames.py writes one for each run.
ASEQ [d_rd d_colon d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_enw d_force d_rlat d_en d_ad d_az d_rstn] kpseq

* Each line leaves a logic level with 2 ns edges, then the row driver (kp_pixel_chain.spi).
.model kp_dac dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
ASEQOUT [d_rd d_colon d_g11 d_g10 d_g9 d_g8 d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0
+ d_enw d_force d_rlat d_en d_ad d_az d_rstn]
+ [l_rd l_colon l_g11 l_g10 l_g9 l_g8 l_g7 l_g6 l_g5 l_g4 l_g3 l_g2 l_g1 l_g0
+ l_enw l_force l_rlat l_en l_ad l_az l_rstn] kp_dac
XLRD    l_rd    rd    kp_rowline
XLCOLON l_colon colon kp_rowline
XLG11   l_g11   g11   kp_rowline
XLG10   l_g10   g10   kp_rowline
XLG9    l_g9    g9    kp_rowline
XLG8    l_g8    g8    kp_rowline
XLG7    l_g7    g7    kp_rowline
XLG6    l_g6    g6    kp_rowline
XLG5    l_g5    g5    kp_rowline
XLG4    l_g4    g4    kp_rowline
XLG3    l_g3    g3    kp_rowline
XLG2    l_g2    g2    kp_rowline
XLG1    l_g1    g1    kp_rowline
XLG0    l_g0    g0    kp_rowline
XLENW   l_enw   enw   kp_rowline
XLFORCE l_force force kp_rowline
XLRLAT  l_rlat  rlat  kp_rowline
XLEN    l_en    en    kp_rowline
XLAD    l_ad    ad    kp_rowline
XLAZ    l_az    az    kp_rowline
XLRSTN  l_rstn  rst_n kp_rowline

* Values the control scripts read (benches/include/kp_frame_meas.ctl).
.csparam vdd_c = {vdd}
.csparam vbl_c = {vbl}
.csparam lsb_c = {lsb}
.csparam base_c = {base}
.csparam tconv_c = {tconv}
.csparam tforce_c = {tforce}
.csparam trd_c = {trd}
.csparam tcap_c = {tcap}
.csparam tend_c = {tend}
.csparam tframe_c = {tframe}
.csparam nconv_c = {n_conv}
.csparam nint_c = {n_int}
.csparam vtop_c = {vtop}
