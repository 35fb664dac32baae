frame_meas: the frame measurements on ideal stand-ins (no IP): a write pulse, the bus, the column
* One frame of the harness's timing (n_int 20, 64 codes from base 1000). The stand-in pixel gives
* INT, VX, WRT; the bus holds the Gray value of code c_bus until t_edge, then the next code, with a
* 20 ns edge on the line that changes; OUT holds the Gray value of c_out from RD's rise. A second
* WRT pulse rises at t_second (by default after the run). frame_meas_test.py sets the cases.
.param vdd = 1.8
.include benches/include/kp_bias.spi
.param n_int = 20
.param n_conv = 64
.param base = 1000
.param c_bus = 1020
.param c_out = 1020
.param t_wrt = 0
.param w_wrt = 40n
.param t_second = 1
.param t0 = 300n
.param tconv = 't0 + (20 + n_int)*tclk'
.param tforce = 'tconv + n_conv*tclk'
.param tpark = 'tforce + 2*tclk'
.param trd = 'tpark + 2*tclk'
.param tcap = 'tpark + 6*tclk'
.param tend = 'tcap + 60n'
.param tframe = 'tcap - t0 + tclk'
.param t_edge = 'tconv + (c_bus - base + 1)*tclk'
.param vhi = {vdd}

VAZ az 0 pwl(0 {vdd} {tconv - 2*tclk} {vdd} {tconv - 2*tclk + 2n} 0)
VRAMP ramp 0 pwl(0 {vtop - base*lsb} {tconv} {vtop - base*lsb} {tforce} {vtop - (base + n_conv)*lsb})
VREFS vref_s 0 0.6
RREF vref_s vref 1k
VREFL vref 0 0.6
.subckt stand_in
VINT int 0 {vtop - (c_bus + 0.3)*lsb}
VVX vx 0 0.6
VWRT wrt 0 pwl(0 0 {t_wrt} 0 {t_wrt + 2n} {vdd} {t_wrt + w_wrt} {vdd} {t_wrt + w_wrt + 2n} 0
+ {t_second} 0 {t_second + 2n} {vdd} {t_second + w_wrt} {vdd} {t_second + w_wrt + 2n} 0)
.ends
XPIX stand_in
* Bus line k: Gray bit k of c_bus, then of c_bus + 1 from t_edge (20 ns edge).
.subckt bus_line b k=0 c=0
.param g0 = 'floor(c/2**k) - 2*floor(c/2**(k+1)) + floor(c/2**(k+1)) - 2*floor(c/2**(k+2))'
.param g0b = 'g0 - 2*floor(g0/2)'
.param g1 = 'floor((c+1)/2**k) - 2*floor((c+1)/2**(k+1)) + floor((c+1)/2**(k+1)) - 2*floor((c+1)/2**(k+2))'
.param g1b = 'g1 - 2*floor(g1/2)'
VB b 0 pwl(0 {vbl + (vhi - vbl)*g0b} {t_edge} {vbl + (vhi - vbl)*g0b} {t_edge + 20n} {vbl + (vhi - vbl)*g1b})
.ends
.subckt out_line o k=0 c=0
.param g = 'floor(c/2**k) - 2*floor(c/2**(k+1)) + floor(c/2**(k+1)) - 2*floor(c/2**(k+2))'
.param gb = 'g - 2*floor(g/2)'
VO o 0 pwl(0 0 {trd + 300n} 0 {trd + 320n} {vhi*gb})
.ends
XB0 bus0 bus_line k=0 c={c_bus}
XB1 bus1 bus_line k=1 c={c_bus}
XB2 bus2 bus_line k=2 c={c_bus}
XB3 bus3 bus_line k=3 c={c_bus}
XB4 bus4 bus_line k=4 c={c_bus}
XB5 bus5 bus_line k=5 c={c_bus}
XB6 bus6 bus_line k=6 c={c_bus}
XB7 bus7 bus_line k=7 c={c_bus}
XB8 bus8 bus_line k=8 c={c_bus}
XB9 bus9 bus_line k=9 c={c_bus}
XB10 bus10 bus_line k=10 c={c_bus}
XB11 bus11 bus_line k=11 c={c_bus}
XO0 out0 out_line k=0 c={c_out}
XO1 out1 out_line k=1 c={c_out}
XO2 out2 out_line k=2 c={c_out}
XO3 out3 out_line k=3 c={c_out}
XO4 out4 out_line k=4 c={c_out}
XO5 out5 out_line k=5 c={c_out}
XO6 out6 out_line k=6 c={c_out}
XO7 out7 out_line k=7 c={c_out}
XO8 out8 out_line k=8 c={c_out}
XO9 out9 out_line k=9 c={c_out}
XO10 out10 out_line k=10 c={c_out}
XO11 out11 out_line k=11 c={c_out}

.csparam vdd_c = {vdd}
.csparam vbl_c = {vbl}
.csparam lsb_c = {lsb}
.csparam base_c = {base}
.csparam tconv_c = {tconv}
.csparam tforce_c = {tforce}
.csparam trd_c = {trd}
.csparam tcap_c = {tcap}
.csparam tend_c = {tend}
.csparam tframe_c = {tframe}
.csparam nconv_c = {n_conv}
.csparam nint_c = {n_int}
.csparam vtop_c = {vtop}
.param column = 1
.csparam column_c = {column}
.tran 2n {tend} 0 20n
.control
run
.include benches/include/kp_frame_meas.ctl
.endc
.end
