window: pixel supply current code by code, ramp from the crossing +60 mV to -60 mV
* Midscale input by VRST with no detector current. One frame: its 512-code window (+-62.5 mV of
* ramp) is centred on code 2050, where the midscale input crosses at tt (input 2048.5 codes below V_TOP, a few LSB of offset); the
* 50 mV points stay inside the window for crossings within about +-50 codes of that, and the post
* script fails the run, saying so, if a crossing falls outside. The deck writes the pixel's supply
* charge (VDDP only: the column and bus drive have their own sources) and WRT; window_post.py
* averages the current over each 200 ns code and prints before_ratio and after_ratio (the codes
* 50 mV above and below the crossing over the peak code), the peak and the WRT width.
.include benches/include/kp_bias.spi
.param n_int = 20
.param n_conv = 512
.param base = 1794
.param idet = 0
.param vrst_v = 'vtop - 2048.5*lsb'
.include benches/include/kp_frame.spi
.include benches/include/kp_bus_drive.spi
.model kpseq d_source(input_file="$ROOT/build/logic/kp_seq_c512_i20_b1794.vec")
.tran 2n {tend} 0 {tmax}
.control
run
.include benches/include/kp_frame_meas.ctl
let qp = integ(-i(vddp))
wrdata window.dat qp v(xpix.wrt)
echo "# tconv base n_wrt t_w1 bus_code vdd ideal w1_conv" > window_meta.dat
echo "$&tconv_c $&base_c $&n_wrt $&t_w1 $&bus_code $&vdd_c $&ideal $&w1_conv" >> window_meta.dat
.endc
.end
