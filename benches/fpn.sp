fpn: midscale code of one mismatch sample, 160-code window around code 2048, at typical
* The input is set by VRST with no detector current; the window starts 80 codes above the input,
* which leaves 32 codes of lead for a sample that crosses 48 codes (four sigma) early.
* signoff runs 30 fixed seeds and takes the sigma of "code" (benches/frame_post.py prints it).
.include benches/include/kp_bias.spi
.param n_int = 20
.param n_conv = 160
.param base = 1968
.param idet = 0
.param vrst_v = 'vtop - 2048.5*lsb'
.include benches/include/kp_frame.spi
.include benches/include/kp_chain.spi
.model kpseq d_source(input_file="$ROOT/build/logic/kp_seq_c160_i20_b1968.vec")
.tran 2n {tend} 0 {tmax}
.control
run
.include benches/include/kp_frame_meas.ctl
.endc
.end
