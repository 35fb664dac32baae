bright: a bright pixel (swing 0.8 V) must write its own code, not Gray 0
* After AZ opens, AD lifts VX some 0.65 V above VREF, which turns the VX-gated tail off; a stage
* output left near trip would then never be restored and the latch would set when RLAT falls.
* kp_seq parks both outputs (EN low in pedestal cycle 1) and holds RLAT until pedestal cycle 4.
* The input is set by VRST (0.8 V below V_TOP, no detector current); a 160-code frame from code
* 3181 (96 codes above the input) covers the crossing. benches/frame_post.py prints code_err_lsb
* (word less the ideal), one_conv (1 if exactly one pulse fired and it rose in convert), code and
* ideal.
.include benches/include/kp_bias.spi
.param n_int = 20
.param n_conv = 160
.param base = 3181
.param idet = 0
.param vrst_v = 'vtop - 3277.5*lsb'
.include benches/include/kp_frame.spi
.include benches/include/kp_chain.spi
.model kpseq d_source(input_file="$ROOT/build/logic/kp_seq_c160_i20_b3181.vec")
.tran 2n {tend} 0 {tmax}
.control
run
.include benches/include/kp_frame_meas.ctl
.endc
.end
