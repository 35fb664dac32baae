kp_front unit bench: over-range clamp, INT's first dip and settled level
.param vrst=1.4383 vbdi=0.60 detcom=0.16 vab=1.15 vrefdrop=1.2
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
Vramp ramp_s 0 1.45
Vrstn rstn 0 pwl(0 0 2u 0 2.002u {vdd})
Vaz az 0 {vdd}
* ten and a hundred times full scale (15.6 nA)
.subckt pix int cg vdd vbdi vrst rstn vab detcom ramp_s vref_s az idet=0 step=0
Idet det detcom pwl(0 {idet} 1.2m {idet} 1.2001m {idet*(1+step)})
Rsh det detcom 1G
Rr ramp_s ramp 1k
Rv vref_s vref 1k
Xf vdd 0 det vbdi vrst rstn vab int vx kp_front
Xs vdd 0 ramp int vx vref az 0 kp_sample
Ccmp vx 0 20f
.ends
X10 int10 cg10 vdd vbdi vrst rstn vab detcom ramp_s vref_s az pix idet=156n
X100 int100 cg100 vdd vbdi vrst rstn vab detcom ramp_s vref_s az pix idet=1.56u
* held at the clamp: reset to 0.43 V, then the shunt alone or 1 nA brings INT down to it; at
* 1.2 ms the 1 nA steps up by a tenth
Vrl vrl_s 0 0.43
Rrl vrl_s vrl 1k
X0 int0 cg0 vdd vbdi vrl rstn vab detcom ramp_s vref_s az pix idet=0
X1 int1 cg1 vdd vbdi vrl rstn vab detcom ramp_s vref_s az pix idet=1n step=0.1
* clamp current into INT held at 0.45 V: with VAB less without
Vl1 il1 0 0.45
Xl1 vdd 0 detl1 vbdi vrst vdd vab il1 vref_s kp_front
Rl1 detl1 detcom 1G
Vl2 il2 0 0.45
Xl2 vdd 0 detl2 vbdi vrst vdd 0 il2 vref_s kp_front
Rl2 detl2 detcom 1G
* all that the front end draws from INT held at 0.45 V and at 1.45 V, the DI device idle (DET on
* INT): the clamp, its keep-alive and every junction on INT
Vf1 if1 0 0.45
Xf1 vdd 0 if1 vbdi vrst vdd vab if1 vref_s kp_front
Vf2 if2 0 1.45
Xf2 vdd 0 if2 vbdi vrst vdd vab if2 vref_s kp_front
* 50 us of integration after the reset opens at 2 us, as in the frame benches; the held
* pixels run on to 1.5 ms
.tran 5n 1.5m
.control
op
let icl = (i(vl2) - i(vl1))*1e12
echo "clamp_i045_pa = $&icl"
let if045 = -i(vf1)*1e12
let if145 = -i(vf2)*1e12
echo "front_i045_pa = $&if045"
echo "front_i145_pa = $&if145"
save v(int10) v(int100) v(x10.xf.cg) v(int0) v(int1) v(x1.xf.cg)
run
meas tran int10_min min v(int10) from=2.5u to=52u
meas tran int10_end find v(int10) at=52u
meas tran cg10_end find v(x10.xf.cg) at=52u
let dip10 = (int10_end - int10_min)*1e3
meas tran int100_min min v(int100) from=2.5u to=52u
meas tran int100_end find v(int100) at=52u
meas tran hold0_pp pp v(int0) from=1.1m to=1.2m
meas tran hold0_min min v(int0) from=10u to=1.2m
meas tran cg1_before avg v(x1.xf.cg) from=1.15m to=1.2m
meas tran cg1_max max v(x1.xf.cg) from=1.2m to=1.5m
meas tran cg1_after find v(x1.xf.cg) at=1.5m
let hold0_ripple = hold0_pp*1e3
let step_over = (cg1_max - cg1_after)/(cg1_after - cg1_before)*100
echo "hold0_ripple_mv = $&hold0_ripple"
echo "hold0_min = $&hold0_min"
echo "step_overshoot_pct = $&step_over"
echo "int10_min = $&int10_min"
echo "int100_min = $&int100_min"
echo "int100_end = $&int100_end"
echo "int10_end = $&int10_end"
echo "dip10_mv = $&dip10"
.endc
.end
