typ: the whole pixel and column with kp_seq over all 4096 codes, at VIN of swing from reset
* Specification, "make typ"; architecture, benches: typ. VIN sets the detector current from the
* nominal C_INT; the ideal code comes from V(INT) as AZ opens and V(RAMP) at convert start (R6),
* so the result does not lean on C_INT. At VIN = 1.2 V the pixel is over range and must read 4095.
.include benches/include/kp_bias.spi
.param vin = 0.35
.param n_int = 250
.param n_conv = 4096
.param base = 0
.param idet = 'cint_nom*vin/(n_int*tclk)'
.param vrst_v = 'vtop - ped'
.include benches/include/kp_frame.spi
.model kpseq d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/kp_seq_c4096_i250.vvp"]
.tran 2n {tend} 0 100n
.control
run
.include benches/include/kp_frame_meas.ctl
let code = word
let ideal_c = ideal
if ideal_c gt 4095
  let ideal_c = 4095
end
let code_err = code - ideal_c
* Over range (ideal past the ramp): the word must be 4095 exactly.
let clip_err = 0
if ideal gt 4095
  let clip_err = 4095 - code
end
* The word read through the column equals the bus's Gray value at the pixel's own WRT edge (R14).
let read_ok = (n_wrt eq 1) * (word eq bus_code)
echo "code = $&code"
echo "ideal = $&ideal"
echo "code_err_lsb = $&code_err"
echo "clip_err = $&clip_err"
echo "read_ok = $&read_ok"
echo "n_wrt = $&n_wrt"
echo "bus_code = $&bus_code"
.endc
.end
