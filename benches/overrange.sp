overrange: ten times full-scale detector current; the last 32 codes and force must store 4095
* Architecture, benches: overrange (R8). INT runs into the clamp; the comparator never crosses; FORCE
* sets the latch on the last code, so the column must read 4095 at every corner.
.include benches/include/kp_bias.spi
.param n_int = 250
.param n_conv = 32
.param base = 4064
.param idet = '10*cint_nom*1.0/(n_int*tclk)'
.param vrst_v = 'vtop - ped'
.include benches/include/kp_frame.spi
.model kpseq d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kp_seq_c32_i250.vvp"]
.tran 2n {tend} 0 100n
.control
run
.include benches/include/kp_frame_meas.ctl
let code = word
echo "code = $&code"
echo "n_wrt = $&n_wrt"
echo "v_int_az = $&v_int_az"
.endc
.end
