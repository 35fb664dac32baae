fpn: midscale code of one mismatch sample, 256-code window around code 2048, at typical
* Specification, binding row 4; architecture, benches: fpn. The input is set by VRST with no detector
* current; the window starts 128 codes above the input (R3). signoff runs 30 fixed seeds and takes
* the sigma of "code" (limit 1% of full scale, 40.96 LSB).
.include benches/include/kp_bias.spi
.param n_int = 20
.param n_conv = 256
.param base = 1920
.param idet = 0
.param vrst_v = 'vtop - 2048.5*lsb'
.include benches/include/kp_frame.spi
.model kpseq d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kp_seq_c256_i20.vvp"]
.tran 2n {tend} 0 100n
.control
run
.include benches/include/kp_frame_meas.ctl
let code = word
echo "code = $&code"
echo "ideal = $&ideal"
echo "n_wrt = $&n_wrt"
.endc
.end
