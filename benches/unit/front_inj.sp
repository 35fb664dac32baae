kp_sample AZ charge injection onto VX (dark pixel, VX on C_S and a 20 fF comparator stand-in)
* Reset to VRST for 1 us, integrate dark for 2 us with AZ = 1, AZ falls at 3 us (2 ns edge).
* Prints the VX step at AZ opening less the drift of INT (g x dINT), in mV. Run with --samples 30.
* gmin: see front_chain.sp.
.option gmin=1e-15
.param vrst=1.4383 vbdi=0.60 detcom=0.16 vab=1.15 vrefdrop=0.75
Vdd vdd 0 {vdd}
Vrst vrst_s 0 {vrst}
Rrst vrst_s vrst 1k
Vbdi vbdi_s 0 {vbdi}
Rbdi vbdi_s vbdi 1k
Vab vab_s 0 {vab}
Rab vab_s vab 1k
Vdc detcom_s 0 {detcom}
Rdc detcom_s detcom 1k
Vref vref_s 0 {vdd-vrefdrop}
Rv vref_s vref 1k
Vramp ramp_s 0 1.45
Rr ramp_s ramp 1k
Vrstn rstn 0 pwl(0 0 1u 0 1.002u {vdd})
Vaz az 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
Rsh det detcom 1G
Xf vdd 0 det vbdi vrst rstn vab int vx kp_front
Xs vdd 0 ramp int vx vref az 0 kp_sample
Ccmp vx 0 20f
.tran 1n 3.2u
.control
run
meas tran vxa find v(vx) at=2.995u
meas tran vxb find v(vx) at=3.05u
meas tran ia find v(int) at=2.995u
meas tran ib find v(int) at=3.05u
meas tran vr find v(vref) at=3.05u
let inj = ((vxb - vxa) - 0.94*(ib - ia))*1e3
let off = (vxb - vr)*1e3
echo "az_inj_mv = $&inj"
echo "vx_minus_vref_mv = $&off"
.endc
.end
