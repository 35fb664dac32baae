* Kaipix frame measurements: control-language lines that each frame deck includes inside its
* .control block after a transient (signoff writes the lines in place). toff is the frame's start
* (frames.py measures a second frame at toff = tframe, with its own basef). One line of frame_meta.dat a frame, which
* benches/frame_post.py completes with kp_seq's capture of the sampled column word:
*   ideal      base + (V(RAMP) at convert start - V(INT) as AZ opens)/LSB
*   n_wrt      write pulses in the frame (up to 3 counted)
*   w1_conv    1 if exactly one pulse fired, in convert;  w1_force  the same, in force
*   bus_code   the Gray value on the bus at WRT's fall, as binary (-1 if there was no pulse)
*   bus_mid    1 if a bus line was mid-edge at WRT's fall (either Gray neighbour may be stored)
*   wf_code    WRT's fall in codes from convert start (where in its code the pulse ended)
*   out_gray   the column's OUT lines 4 ns before the capture edge, as a Gray number
*   settle_ns  capture edge less the last OUT crossing after RD rose (the read's margin)
*              (out_gray and settle_ns are -1 in a run of the pixel alone, kp_bus_drive.spi)
*   vx_min     VX's minimum in convert and force;  iref_ua  VREF's largest current
let toff = 0
let basef = base_c
let vh = vdd_c/2
let vbh = (vbl_c + vdd_c)/2
let vbq = (vdd_c - vbl_c)/4
let tf0 = toff
let tf1 = toff + tcap_c
meas tran t_az when v(az)=$&vh fall=1 from=$&tf0
meas tran v_int_az find v(xpix.int) at=$&t_az
let tc = toff + tconv_c
meas tran v_ramp_c find v(ramp) at=$&tc
let ideal = basef + (v_ramp_c - v_int_az)/lsb_c
* Write pulses: a failed search keeps the value set here, so an absent pulse reads -1.
let t_w1 = -1
let t_w2 = -1
let t_w3 = -1
let t_wf1 = -1
meas tran t_w1 when v(xpix.wrt)=$&vh rise=1 from=$&tf0 to=$&tf1
meas tran t_w2 when v(xpix.wrt)=$&vh rise=2 from=$&tf0 to=$&tf1
meas tran t_w3 when v(xpix.wrt)=$&vh rise=3 from=$&tf0 to=$&tf1
meas tran t_wf1 when v(xpix.wrt)=$&vh fall=1 from=$&tf0 to=$&tf1
let n_wrt = (t_w1 gt 0) + (t_w2 gt 0) + (t_w3 gt 0)
let tfo = toff + tforce_c
let w1_conv = (n_wrt eq 1) * (t_w1 ge tc) * (t_w1 lt tfo)
let w1_force = (n_wrt eq 1) * (t_w1 ge tfo) * (t_w1 lt tfo + 400n)
let bus_code = -1
let bus_mid = 0
let bprev = 0
if t_wf1 gt 0
  let bus_code = 0
  foreach k 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran gbit find v(bus$k) at=$&t_wf1
    let gb = gbit gt vbh
    if abs(gbit - vbh) lt vbq
      let bus_mid = 1
    end
    let bprev = bprev + gb - 2*bprev*gb
    let bus_code = bus_code + bprev*2^$k
  end
end
* The column word as kp_seq samples it, 4 ns before the capture edge, and the read margin.
let out_gray = -1
let settle_ns = -1
if column_c
  let tsmp = toff + tcap_c - 4n
  let out_gray = 0
  foreach k 11 10 9 8 7 6 5 4 3 2 1 0
    meas tran obit find v(out$k) at=$&tsmp
    let out_gray = out_gray + (obit gt vh)*2^$k
  end
  * Read margin: no crossing after RD rose counts the whole strobe.
  let tr0 = toff + trd_c
  let t_last = tr0
  foreach k 11 10 9 8 7 6 5 4 3 2 1 0
    let t_settle = -1
    meas tran t_settle when v(out$k)=$&vh cross=LAST from=$&tr0 to=$&tf1
    if t_settle gt t_last
      let t_last = t_settle
    end
  end
  let settle_ns = (tf1 - t_last)*1e9
end
meas tran vx_min min v(xpix.vx) from=$&tc to=$&tf1
let iref = abs(v(vref_s) - v(vref))/1000
meas tran iref_max max iref from=$&tf0 to=$&tf1
let iref_ua = iref_max*1e6
let wf_code = (t_wf1 - tc)/200n
echo "$&basef $&nconv_c $&nint_c $&ideal $&n_wrt $&w1_conv $&w1_force $&bus_code $&bus_mid $&wf_code $&out_gray $&settle_ns $&vx_min $&iref_ua" >> frame_meta.dat
