kp_comp unit bench: first-stage noise at its crossing bias, referred to INT
* ngspice's .noise runs only on the sparse solver, not on KLU.
.options sparse
.param drop=1.2 dropbc=1.2
X1 VDD 0 VX VREF VBC VDD 0 0 WRT kp_comp
Vdd VDD 0 {vdd}
Vrs vrs 0 {vdd-drop}
Rref vrs VREF 1k
Vbs vbs 0 {vdd-dropbc}
Rbc vbs VBC 1k
Vd VX VREF dc 0 ac 1
.nodeset v(x1.q)=0 v(x1.qb)={vdd} v(x1.dl1)={vdd} v(x1.dl2)=0 v(x1.qdb)={vdd}
.control
set noaskquit
dc Vd 0.02 -0.02 -0.02m
let half = mean(v(vdd))/2
meas dc vtrip when v(x1.q)=half rise=1
let vbias = vtrip + 0.2e-3
alter @vd[dc] = vbias
op
let s1_op = v(x1.s1)
let q_op = v(x1.q)
echo "s1_op_v = $&s1_op"
echo "q_op_v = $&q_op"
ac dec 1 1k 1k
let a1 = abs(v(x1.s1))
let a1db = db(v(x1.s1))
let a1_lf = a1
echo "a1_db = $&a1db"
noise v(x1.s1) Vd dec 20 1k 10G
setplot noise2
let vn_s1 = onoise_total
setplot ac1
let vn_vx_uv = 1e6*noise2.vn_s1/a1_lf
let vn_int_uv = vn_vx_uv/0.81
echo "vn_vx_uv = $&vn_vx_uv"
echo "vn_int_uv = $&vn_int_uv"
.endc
.end
