kp_sample unit bench: the AD switch's on-resistance over the ramp's range
* AD high: RAMP swept over 0.4-1.5 V with INT held 1 mV above it; R_on = 1 mV over the current.
* Prints the largest R_on and the RAMP level where it occurs (the pair's crossover).
Vdd vdd 0 {vdd}
Vr ramp 0 0.4
Ei int ramp vdd 0 {0.001/vdd}
Vref vref 0 {vdd-1.2}
Vvx vx 0 {vdd-1.2}
Xs vdd 0 ramp int vx vref 0 vdd kp_sample
.control
dc vr 0.4 1.5 0.005
let r_kohm = 0.001/abs(i(ei))/1000
let ron_max_kohm = maximum(r_kohm)
let k = 0
let v_at = 0
while k < length(r_kohm)
  if r_kohm[k] ge ron_max_kohm
    let v_at = v(ramp)[k]
  end
  let k = k + 1
end
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_max_at_v = $&v_at"
.endc
.end
