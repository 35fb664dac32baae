overrange: ten times full-scale detector current; the last 32 codes and force must store 4095
* INT runs into the clamp; the comparator never crosses; FORCE sets the latch on the last code, so
* the column must read 4095 at every corner, from exactly one write pulse, in force (one_force).
.include benches/include/kp_bias.spi
.param n_int = 250
.param n_conv = 32
.param base = 4064
.param idet = '10*cint_nom*1.0/(n_int*tclk)'
.param vrst_v = 'vtop - ped'
.include benches/include/kp_frame.spi
.include benches/include/kp_chain.spi
.model kpseq d_source(input_file="$ROOT/build/logic/kp_seq_c32_i250_b4064.vec")
.tran 2n {tend} 0 {tmax}
.control
run
.include benches/include/kp_frame_meas.ctl
echo "v_int_az = $&v_int_az"
.endc
.end
