kp_front + kp_sample chain: reset, integrate, AZ opens, AD drives INT with the ramp (Kaipix unit bench)
* Four pixels (dark, 2, 8, 14 nA: 0, 0.13, 0.5, 0.9 V of swing on C_INT ~0.78 pF; full scale
* with this C_INT is ~16 nA) and one at 200 nA
* (10x the ~20 nA full scale). The comparator is a 20 fF stand-in on VX. Phases as in architecture.md:
* reset 10 cycles, integrate 250 cycles (50 us), AZ falls, one cycle later AD rises, 8 pedestal
* cycles, then the ramp falls 1.0 V over 819.2 us from V_TOP = 1.45 V.
* Bench biases (kp_front designer's choice): VBDI = 0.60 V puts DET at 0.14-0.20 V for 2-14 nA at tt;
* DETCOM = 0.16 V (DET at 8 nA, tt), so the detector sits within +-40 mV of zero bias at tt.
* VAB = 1.15 V: the clamp holds an over-range INT at 0.33-0.44 V over corners (settled). VREF = VDD - 0.75 V.
* Prints: C_INT and C_MOS at 0.45/0.95/1.45 V (100 kHz small signal) and their drop over that span;
* the clamp's own current at INT = 0.45/0.7 V (DC); AZ off-leakage from VX; AD-gate off-leakage into
* INT; V(INT) as AZ opens; the VX step at AZ opening (injection, less g x INT drift); g; the ramp lag;
* the crossing error (V_RAMP at VX = VREF less V(INT) sampled) in LSB; the 10x pixel's INT minimum
* over integration and its value as AZ opens; DET - DETCOM at each current.
* gmin: ngspice puts its default gmin (1e-12 S) across every junction; on the floating VX (about 1.5 V)
* that is a 1.5 pA leak, 16 LSB over the conversion, which no device has. 1e-15 S is set here.
.option gmin=1e-15
.param vtop=1.45 vrst=1.4383 vbdi=0.60 detcom=0.16 vab=1.15 vrefdrop=0.75
.param tint=52u taz=52u tad=52.2u tconv=54u tramp=819.2u lsb=244.140625u
.param ta='tconv+tramp'
Vdd vdd 0 {vdd}
* bias and reference sources, each through 1 kOhm
Vrst vrst_s 0 {vrst}
Rrst vrst_s vrst 1k
Vbdi vbdi_s 0 {vbdi}
Rbdi vbdi_s vbdi 1k
Vab vab_s 0 {vab}
Rab vab_s vab 1k
Vdc detcom_s 0 {detcom}
Rdc detcom_s detcom 1k
Vref vref_s 0 {vdd-vrefdrop}
Vramp ramp_s 0 pwl(0 {vtop} {tconv} {vtop} {ta} {vtop-1.0})
* digital phases, 0..VDD, 2 ns edges
Vrstn rstn 0 pwl(0 0 2u 0 2.002u {vdd})
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+2n} 0)
Vad ad 0 pwl(0 0 {tad} 0 {tad+2n} {vdd})
* pixels k = 0..4: detector current, 1 GOhm shunt, own 1 kOhm ramp and VREF feeds, 20 fF on VX
.subckt pix det int vx vdd vbdi vrst rstn vab detcom ramp_s vref_s az ad idet=0
Idet det detcom {idet}
Rsh det detcom 1G
Rr ramp_s ramp 1k
Rv vref_s vref 1k
Xf vdd 0 det vbdi vrst rstn vab int vx kp_front
Xs vdd 0 ramp int vx vref az ad kp_sample
Ccmp vx 0 20f
.ends
X0 det0 int0 vx0 vdd vbdi vrst rstn vab detcom ramp_s vref_s az ad pix idet=0
X1 det1 int1 vx1 vdd vbdi vrst rstn vab detcom ramp_s vref_s az ad pix idet=2n
X2 det2 int2 vx2 vdd vbdi vrst rstn vab detcom ramp_s vref_s az ad pix idet=8n
X3 det3 int3 vx3 vdd vbdi vrst rstn vab detcom ramp_s vref_s az ad pix idet=14n
X4 det4 int4 vx4 vdd vbdi vrst rstn vab detcom ramp_s vref_s az ad pix idet=200n
* C_INT(V) copies: INT forced (DC + 1 V AC) at 0.45, 0.95, 1.45 V; VX held by AZ at VREF; reset and
* AD off; no detector current. C = Im(I)/(2 pi f) at 100 kHz.
.subckt ccopy cint vdd vbdi vrst vab detcom vref_s
Xfc vdd 0 detc vbdi vrst vdd vab cint vxc kp_front
Xsc vdd 0 ramp_c cint vxc vref_c vdd 0 kp_sample
Rshc detc detcom 1G
Vrc ramp_c 0 1.45
Rvc vref_s vref_c 1k
.ends
Vc1 c1 0 dc 0.45 ac 1
Vc2 c2 0 dc 0.95 ac 1
Vc3 c3 0 dc 1.45 ac 1
Xc1 c1 vdd vbdi vrst vab detcom vref_s ccopy
Xc2 c2 vdd vbdi vrst vab detcom vref_s ccopy
Xc3 c3 vdd vbdi vrst vab detcom vref_s ccopy
* C_MOS(V) copies: kp_front alone with VX tied to INT, so C_S carries no signal: C_MOS + junctions
Vm1 m1 0 dc 0.45 ac 1
Vm2 m2 0 dc 0.95 ac 1
Vm3 m3 0 dc 1.45 ac 1
Xm1 vdd 0 detm1 vbdi vrst vdd vab m1 m1 kp_front
Xm2 vdd 0 detm2 vbdi vrst vdd vab m2 m2 kp_front
Xm3 vdd 0 detm3 vbdi vrst vdd vab m3 m3 kp_front
Rm1 detm1 detcom 1G
Rm2 detm2 detcom 1G
Rm3 detm3 detcom 1G
* AZ off-leakage copies: kp_sample with AZ = AD = 0, VX forced at VREF + 0.9 V and VREF + 0.45 V
Vx1 x1n 0 {vdd-vrefdrop+0.9}
Vx2 x2n 0 {vdd-vrefdrop+0.45}
Xz1 vdd 0 ramp_c z1 x1n vref_z 0 0 kp_sample
Xz2 vdd 0 ramp_c z2 x2n vref_z 0 0 kp_sample
Rz1 z1 0 1G
Rz2 z2 0 1G
Rvz vref_s vref_z 1k
Vrcz ramp_c 0 1.45
* AD gate off-leakage copy: RAMP at V_TOP, INT forced at 0.45 V, AD = AZ = 0
Vt1 t1n 0 0.45
Xt1 vdd 0 ramp_c t1n vref_s vref_z 0 0 kp_sample
* clamp current copies: the front end with VAB as above and with VAB = 0 (clamp off) at INT = 0.45
* and 0.7 V; the difference of their INT currents is the clamp's own current
Vl1 il1 0 0.45
Xl1 vdd 0 detl1 vbdi vrst vdd vab il1 vref_s kp_front
Rl1 detl1 detcom 1G
Vl2 il2 0 0.45
Xl2 vdd 0 detl2 vbdi vrst vdd 0 il2 vref_s kp_front
Rl2 detl2 detcom 1G
Vl3 il3 0 0.7
Xl3 vdd 0 detl3 vbdi vrst vdd vab il3 vref_s kp_front
Rl3 detl3 detcom 1G
Vl4 il4 0 0.7
Xl4 vdd 0 detl4 vbdi vrst vdd 0 il4 vref_s kp_front
Rl4 detl4 detcom 1G
.control
* --- small-signal C_INT and DC clamp current
ac lin 1 100k 100k
let c045 = real(imag(-i(vc1))/(2*pi*100k)*1e15)
let c095 = real(imag(-i(vc2))/(2*pi*100k)*1e15)
let c145 = real(imag(-i(vc3))/(2*pi*100k)*1e15)
echo "cint_045_ff = $&c045"
echo "cint_095_ff = $&c095"
echo "cint_145_ff = $&c145"
let m045 = real(imag(-i(vm1))/(2*pi*100k)*1e15)
let m095 = real(imag(-i(vm2))/(2*pi*100k)*1e15)
let m145 = real(imag(-i(vm3))/(2*pi*100k)*1e15)
let cmos_flat = (m145 - m045)/m145*100
let cint_flat = (c145 - c045)/c145*100
echo "cmos_045_ff = $&m045"
echo "cmos_095_ff = $&m095"
echo "cmos_145_ff = $&m145"
echo "cmos_drop_pct = $&cmos_flat"
echo "cint_drop_pct = $&cint_flat"
op
let icl045 = (i(vl2) - i(vl1))*1e12
let icl070 = (i(vl4) - i(vl3))*1e12
echo "clamp_i045_pa = $&icl045"
echo "clamp_i070_pa = $&icl070"
let lz1 = -i(vx1)*1e15
let lz2 = -i(vx2)*1e15
echo "az_leak_vref090_fa = $&lz1"
echo "az_leak_vref045_fa = $&lz2"
let lt1 = i(vt1)*1e15
echo "adgate_leak_into_int_fa = $&lt1"
* --- transient
save v(x4.xf.cg) v(int0) v(int1) v(int2) v(int3) v(int4) v(vx0) v(vx1) v(vx2) v(vx3) v(det1) v(det2) v(det3) v(det4) v(detcom) v(ramp_s) v(vref_s) v(x0.vref) v(x1.vref) v(x2.vref) v(x3.vref)
tran 10n 860u 0 50n
meas tran vint0_az find v(int0) at=52u
meas tran vint1_az find v(int1) at=52u
meas tran vint2_az find v(int2) at=52u
meas tran vint3_az find v(int3) at=52u
meas tran vint4_min min v(int4) from=2.5u to=52u
meas tran vint4_az find v(int4) at=52u
meas tran vx0a find v(vx0) at=51.995u
meas tran vx0b find v(vx0) at=52.04u
meas tran int0a find v(int0) at=51.995u
meas tran int0b find v(int0) at=52.04u
meas tran vref0 find v(x0.vref) at=52.04u
meas tran det1 find v(det1) at=40u
meas tran det2 find v(det2) at=40u
meas tran det3 find v(det3) at=40u
meas tran det4 find v(det4) at=40u
meas tran dcom find v(detcom) at=40u
* g from pixel 2 during the ramp
meas tran vxa find v(vx2) at=100u
meas tran vxb find v(vx2) at=200u
meas tran ia find v(int2) at=100u
meas tran ib find v(int2) at=200u
meas tran rs200 find v(ramp_s) at=200u
* crossings: VX = VREF (the pixel's own VREF node), after convert start
let d0 = v(vx0) - v(x0.vref)
let d1 = v(vx1) - v(x1.vref)
let d2 = v(vx2) - v(x2.vref)
let d3 = v(vx3) - v(x3.vref)
meas tran tx0 when d0=0 fall=1 from=54u
meas tran tx1 when d1=0 fall=1 from=54u
meas tran tx2 when d2=0 fall=1 from=54u
meas tran tx3 when d3=0 fall=1 from=54u
meas tran vr0 find v(ramp_s) when d0=0 fall=1 from=54u
meas tran vr1 find v(ramp_s) when d1=0 fall=1 from=54u
meas tran vr2 find v(ramp_s) when d2=0 fall=1 from=54u
meas tran vr3 find v(ramp_s) when d3=0 fall=1 from=54u
meas tran li0 find v(int0) when d0=0 fall=1 from=54u
meas tran li1 find v(int1) when d1=0 fall=1 from=54u
meas tran li2 find v(int2) when d2=0 fall=1 from=54u
meas tran li3 find v(int3) when d3=0 fall=1 from=54u
let g = (vxb - vxa)/(ib - ia)
let lag0 = (vr0 - li0)*1e6
let lag1 = (vr1 - li1)*1e6
let lag2 = (vr2 - li2)*1e6
let lag3 = (vr3 - li3)*1e6
let ie0 = (li0 - vint0_az)/244.140625e-6
let ie1 = (li1 - vint1_az)/244.140625e-6
let ie2 = (li2 - vint2_az)/244.140625e-6
let ie3 = (li3 - vint3_az)/244.140625e-6
echo "lag_at_cross_uv dark $&lag0 2n $&lag1 8n $&lag2 14n $&lag3"
echo "int_at_cross_minus_sampled_lsb dark $&ie0 2n $&ie1 8n $&ie2 14n $&ie3"
let inj_mv = ((vx0b - vx0a) - g*(int0b - int0a))*1e3
let vxaz_mv = (vx0b - vref0)*1e3
let lag_uv = (rs200 - ib)*1e6
let e0 = (vr0 - vint0_az)/244.140625e-6
let e1 = (vr1 - vint1_az)/244.140625e-6
let e2 = (vr2 - vint2_az)/244.140625e-6
let e3 = (vr3 - vint3_az)/244.140625e-6
let b1 = (det1 - dcom)*1e3
let b2 = (det2 - dcom)*1e3
let b3 = (det3 - dcom)*1e3
let b4 = (det4 - dcom)*1e3
echo "vint_az_dark = $&vint0_az"
echo "vint_az_2n = $&vint1_az"
echo "vint_az_8n = $&vint2_az"
echo "vint_az_14n = $&vint3_az"
echo "vx_inj_mv = $&inj_mv"
echo "vx_minus_vref_after_az_mv = $&vxaz_mv"
echo "g = $&g"
echo "ramp_lag_uv = $&lag_uv"
echo "cross_err_dark_lsb = $&e0"
echo "cross_err_2n_lsb = $&e1"
echo "cross_err_8n_lsb = $&e2"
echo "cross_err_14n_lsb = $&e3"
echo "int_min_10x = $&vint4_min"
echo "int_az_10x = $&vint4_az"
echo "det_bias_2n_mv = $&b1"
echo "det_bias_8n_mv = $&b2"
echo "det_bias_14n_mv = $&b3"
echo "det_bias_200n_mv = $&b4"
.endc
.end
