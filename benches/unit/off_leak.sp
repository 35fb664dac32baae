kp_front and kp_sample unit bench: what the off reset and AD switches put into INT
* Integrate phase: RST_N high, AD low, AZ high; VRST at V_TOP less the pedestal, RAMP at V_TOP.
* INT is held at 0.45, 1.37 and 1.43 V (full scale, 1 nA's swing and a dark pixel). Each front
* end has its DI device idle (DET on INT), so front_i* is the reset switch, the clamp and the
* junctions on INT; sample_i* is the AD switch alone. Currents are into INT, in pA; the
* difference between 1.37 and 1.43 V is what a 1 nA pixel integrates that a dark one does not.
.param vtop = 1.45
.param ped = 11.7m
Vdd vdd 0 {vdd}
Vrst vrst 0 {vtop - ped}
Vramp ramp 0 {vtop}
Vref vref 0 {vdd-1.2}
Vb vbdi 0 0.6
Vab vab 0 1.15
Vf1 if1 0 0.45
Xf1 vdd 0 if1 vbdi vrst vdd vab if1 vref kp_front
Vf2 if2 0 1.37
Xf2 vdd 0 if2 vbdi vrst vdd vab if2 vref kp_front
Vf3 if3 0 1.43
Xf3 vdd 0 if3 vbdi vrst vdd vab if3 vref kp_front
Vs1 is1 0 0.45
Xs1 vdd 0 ramp is1 vx1 vref vdd 0 kp_sample
Vs2 is2 0 1.37
Xs2 vdd 0 ramp is2 vx2 vref vdd 0 kp_sample
Vs3 is3 0 1.43
Xs3 vdd 0 ramp is3 vx3 vref vdd 0 kp_sample
.control
op
let f045 = i(vf1)*1e12
let f137 = i(vf2)*1e12
let f143 = i(vf3)*1e12
let s045 = i(vs1)*1e12
let s137 = i(vs2)*1e12
let s143 = i(vs3)*1e12
echo "front_i045_pa = $&f045"
echo "front_i137_pa = $&f137"
echo "front_i143_pa = $&f143"
echo "sample_i045_pa = $&s045"
echo "sample_i137_pa = $&s137"
echo "sample_i143_pa = $&s143"
.endc
.end
