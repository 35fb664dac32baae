kp_comp unit bench: comparator energy of one whole conversion at mid-scale
* The pixel's sequence (T = 200 ns): EN = 1 in the last two integrate cycles with AZ holding VX at
* VREF (0-0.4 us), AZ opens (0.4 us), AD lifts INT to the ramp (0.6 us): the ramp starts 0.5 V
* above V_INT (mid-scale) and falls 1.0 V over 4096 codes (819.2 us) from 2.4 us; park cycle 1
* of the pedestal EN = 0, RLAT = 1 in pedestal cycles 1-4; FORCE in the two cycles after convert,
* then EN = 0. The VDD charge over the whole frame from 0 to 822.4 us is the comparator's energy
* (its latch, one-shot and WRT driver included, with 30 fF on WRT).
* VREF = VDD - 1.2 V and VBC = VDD - 1.2 V, each through 1 kOhm.
.param drop=1.2 dropbc=1.2 vint=0.7 u=0.5
X1 VDD 0 VX VREF VBC EN RLAT FORCE WRT kp_comp
CW WRT 0 30f
Vdd VDD 0 {vdd}
Vrs vrs 0 {vdd-drop}
Rref vrs VREF 1k
Vbs vbs 0 {vdd-dropbc}
Rbc vbs VBC 1k
Vramp rs 0 pwl(0 {vint} 600n {vint} 620n {vint+u} 2.4u {vint+u} 821.6u {vint+u-1.0})
Rramp rs INT 1k
CS INT VX 300f
SAZ VX VREF AZ 0 swaz
.model swaz sw vt={vdd/2} vh=0.05 ron=1k roff=1e15
Vaz AZ 0 pwl(0 {vdd} 400n {vdd} 402n 0)
Ven EN 0 pwl(0 {vdd} 800n {vdd} 802n 0 1000n 0 1002n {vdd} 822u {vdd} 822.002u 0)
Vrl RLAT 0 pwl(0 {vdd} 1600n {vdd} 1602n 0)
Vfo FORCE 0 pwl(0 0 821.6u 0 821.602u {vdd} 822u {vdd} 822.002u 0)
.options method=gear
.tran 5n 822.4u 0 50n
.control
set noaskquit
run
let half = mean(v(vdd))/2
let idd = -i(vdd)
let pw = idd*v(vdd)
meas tran e_conv integ pw from=0 to=822.4u
meas tran e_pre integ pw from=0 to=2.4u
let wr1 = -1
let wr2 = -1
meas tran wr1 when v(wrt)=half rise=1
meas tran wr2 when v(wrt)=half rise=2
let wrt_count = (wr1 gt 0) + (wr2 gt 0)
let e_conv_pj = 1e12*e_conv
let e_pre_pj = 1e12*e_pre
echo "e_conv_pj = $&e_conv_pj"
echo "e_pre_pj = $&e_pre_pj"
echo "wrt_count = $&wrt_count"
.endc
.end
