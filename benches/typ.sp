typ: the whole pixel and column with kp_seq over all 4096 codes, at VIN of swing from reset
* VIN sets the detector current from the nominal C_INT; the ideal code comes from V(INT) as AZ
* opens and V(RAMP) at convert start, so the result does not lean on C_INT. benches/frame_post.py
* prints the word (code), code_err_lsb, read_ok and the read's settle_ns.
.include benches/include/kp_bias.spi
.param vin = 0.35
.param n_int = 250
.param n_conv = 4096
.param base = 0
.param idet = 'cint_nom*vin/(n_int*tclk)'
.param vrst_v = 'vtop - ped'
.include benches/include/kp_frame.spi
.include benches/include/kp_chain.spi
.model kpseq d_source(input_file="$ROOT/build/logic/kp_seq_c4096_i250_b0.vec")
.tran 2n {tend} 0 {tmax}
.control
run
.include benches/include/kp_frame_meas.ctl
.endc
.end
