noise: noise referred to the integration node, an estimate from .noise plus kT/C
* comparator term: .noise at S1 over the stage's low-frequency gain, at the crossing bias found
* by a DC sweep of VX through VREF (VX 0.2 mV above the trip, stages on, latch clear), referred
* from VX to INT by g = C_S/(C_S + C_VX). kT/C terms: reset on C_INT, and the AZ switch's charge.
* AZ opens while INT floats, so that charge sits on C_VX plus C_S in series with C_MOS, and it moves
* the trip at INT by the charge over C_S: vn_samp = sqrt(kT (C_VX + C_S C_MOS/C_INT))/C_S.
* Left out: detector, DI and shunt noise, ramp and VREF source noise, and quantisation.
.include benches/include/kp_bias.spi
* ngspice's .noise runs only on the sparse solver, not on KLU.
.options sparse
Vdd vdd 0 {vdd}
VREFs vref_s 0 {vdd - vrefdrop}
RREF vref_s vref 1k
VBCs vbc_s 0 {vdd - vbcdrop}
RBC vbc_s vbc 1k
VABs vab 0 {vab}
VBDIs vbdi 0 {vbdi}
VDETCOM detcom 0 {vdetcom}
RSH det detcom 1G
* Capacitances: front end as in integration (reset off, VRST at V_TOP less the pedestal), INT
* driven (AC 1) and VX held at VREF. Only the imaginary part of each current counts: a leaking
* device's conductance must not read as capacitance.
VRSTF nrst 0 {vtop - ped}
XF vdd 0 det vbdi nrst vdd vab nint nvx kp_front
VINT nint 0 dc 0.95 ac 1
VVX nvx 0 dc {vdd - vrefdrop} ac 0
* Comparator input node: kp_comp plus the AZ switch (off) of kp_sample, driven at VREF (AC 1).
* RLAT = 0 as in convert, VX 10 mV above VREF (approaching the crossing, not fired), latch clear.
XC vdd 0 ncx vref vbc vdd 0 0 nwrt kp_comp
XS vdd 0 vref nint2 ncx vref 0 0 kp_sample
VINT2 nint2 0 dc 0.95
VCX ncx 0 dc {vdd - vrefdrop + 10m} ac 1
* Comparator for .noise: VX = VREF + Vd, RLAT = 0, latch started clear.
XN vdd 0 nvxn vref vbc vdd 0 0 nwrtn kp_comp
.nodeset v(xn.q)=0 v(xn.qb)={vdd} v(xn.dl1)={vdd} v(xn.dl2)=0 v(xn.qdb)={vdd}
.nodeset v(xc.q)=0 v(xc.qb)={vdd} v(xc.dl1)={vdd} v(xc.dl2)=0 v(xc.qdb)={vdd}
VD nvxn vref dc 0 ac 1
* The circuit's temperature, for kT. (The three AC sources drive separate circuits.)
BTEMP ntemp 0 V=temper
.csparam vdd_c = {vdd}
.control
dc vd 20m -20m -0.02m
let vh = vdd_c/2
meas dc vtrip when v(xn.q)=$&vh rise=1
let vbias = vtrip + 0.2m
alter @vd[dc] = $&vbias
op
let tk0 = v(ntemp) + 273.15
let s1op0 = v(xn.s1)
ac lin 1 1k 1k
let w = 2*pi*1e3
let tk = op1.tk0
let c_int = abs(imag(i(vint)))/w
let c_s = abs(imag(i(vvx)))/w
let c_vx = abs(imag(i(vcx)))/w
let g = c_s/(c_s + c_vx)
let a_lf = abs(v(xn.s1))
noise v(xn.s1) vd dec 20 1k 10G
setplot noise2
let vn_s1 = onoise_total
setplot ac1
let vn_vx = noise2.vn_s1/a_lf
let vn_cmp = vn_vx/g
let k = 1.380649e-23
let c_mos = c_int - c_s
let vn_rst = sqrt(k*tk/c_int)
let vn_samp = sqrt(k*tk*(c_vx + c_s*c_mos/c_int))/c_s
let total = sqrt(vn_cmp^2 + vn_rst^2 + vn_samp^2)
let total_uv = 1e6*total
let cmp_uv = 1e6*vn_cmp
let rst_uv = 1e6*vn_rst
let samp_uv = 1e6*vn_samp
let c_int_ff = 1e15*c_int
let c_s_ff = 1e15*c_s
let c_vx_ff = 1e15*c_vx
echo "total_uv = $&total_uv"
echo "comparator_uv = $&cmp_uv"
echo "reset_ktc_uv = $&rst_uv"
echo "sampling_ktc_uv = $&samp_uv"
echo "c_int_ff = $&c_int_ff"
echo "c_s_ff = $&c_s_ff"
echo "c_vx_ff = $&c_vx_ff"
echo "g = $&g"
echo "a_lf = $&a_lf"
let vtrip_mv = 1000*dc1.vtrip
echo "vx_trip_mv = $&vtrip_mv"
let s1op = op1.s1op0
echo "s1_op_v = $&s1op"
.endc
.end
