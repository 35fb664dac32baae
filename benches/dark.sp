dark: a dark pixel (0.05 V of swing from reset) reads near the pedestal, 48 + 205 codes
* A 128-code window from code 190 (the ramp starts some 60 codes above the input); the detector
* current integrates over 250 cycles as in typ. benches/frame_post.py prints code_err_lsb,
* one_conv and read_ok.
.include benches/include/kp_bias.spi
.param vin = 0.05
.param n_int = 250
.param n_conv = 128
.param base = 190
.param idet = 'cint_nom*vin/(n_int*tclk)'
.param vrst_v = 'vtop - ped'
.include benches/include/kp_frame.spi
.include benches/include/kp_chain.spi
.model kpseq d_source(input_file="$ROOT/build/logic/kp_seq_c128_i250_b190.vec")
.tran 2n {tend} 0 {tmax}
.control
run
.include benches/include/kp_frame_meas.ctl
.endc
.end
