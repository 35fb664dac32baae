* Kaipix frame measurements: control-language lines that each frame deck includes inside its
* .control block after a transient (signoff writes the lines in place). It reads the .csparam
* values of kp_frame.spi and leaves, as vectors:
*   v_int_az   V(INT) as AZ opens (R6)        v_ramp_c  V(RAMP) at convert start (R6)
*   ideal      base + (v_ramp_c - v_int_az)/LSB, the ideal code of this frame
*   n_wrt      write pulses in the whole frame (up to 3 counted)
*   t_w1       the first pulse's rising edge;  w1_conv = 1 if it rose in convert with FORCE low
*   bus_code   the Gray value on the bus at that edge, as binary (-1 if there was no pulse)
*   word       the binary word kp_seq captured from the column
let vh = vdd_c/2
let vbh = (vbl_c + vdd_c)/2
meas tran t_az when v(az)=$&vh fall=1
meas tran v_int_az find v(xpix.int) at=$&t_az
meas tran v_ramp_c find v(ramp) at=$&tconv_c
let ideal = base_c + (v_ramp_c - v_int_az)/lsb_c
* Write pulses: a failed search keeps the value set here, so an absent pulse reads -1.
let t_w1 = -1
let t_w2 = -1
let t_w3 = -1
meas tran t_w1 when v(xpix.wrt)=$&vh rise=1
meas tran t_w2 when v(xpix.wrt)=$&vh rise=2
meas tran t_w3 when v(xpix.wrt)=$&vh rise=3
let n_wrt = (t_w1 gt 0) + (t_w2 gt 0) + (t_w3 gt 0)
let w1_conv = (t_w1 ge tconv_c) * (t_w1 lt tforce_c)
let bus_code = -1
let word = 0
let bprev = 0
if t_w1 gt 0
  let bus_code = 0
  foreach k 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran gbit find v(bus$k) at=$&t_w1
    let gb = gbit gt vbh
    let bprev = bprev + gb - 2*bprev*gb
    let bus_code = bus_code + bprev*2^$k
  end
end
* The word is valid from the capture edge (a cycle before the run's end); read it 100 ns before.
let tword = tend_c - 1e-7
foreach k 11 10 9 8 7 6 5 4 3 2 1 0
  meas tran wbit find v(w$k) at=$&tword
  let word = word + (wbit gt vh)*2^$k
end
