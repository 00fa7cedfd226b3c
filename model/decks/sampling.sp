Model parameters: on-resistance of the bootstrapped sampling switch over the input range
* The plates are the stage's own Cs and Cf, sized from circuits/stage_core.spice by the runner.

Vdd VDD 0 {vdd}
Vddclk VDDCLK 0 {vdd}

* clock drivers as in the stage, phi1 high from 5 ns for 25 ns of every 50 ns
Vclk CLK_SOURCE 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Xclk1 CLKB CLK VDDCLK 0 sg13g2_inv_1
Xclk2 PHI1 CLKB VDDCLK 0 sg13g2_inv_4
Xclk3 PHI1B PHI1 VDDCLK 0 sg13g2_inv_4

* input through 50 ohm: a rising ramp over VCM +/- 0.4 V from 108 ns and a falling one
* from 158 ns, each 20 ns long inside phi1
Vin IN_SOURCE 0 pwl(0 {vcm-0.4} 108n {vcm-0.4} 128n {vcm+0.4} 158n {vcm+0.4} 178n {vcm-0.4})
Xin IN_SOURCE IN 0 rsil w=2u l=13u

Xdut IN OUTS OUTF PHI1 PHI1B VDD 0 bootstrap_switch
Vprobe_s OUTS LOADS 0
Vprobe_f OUTF LOADF 0
Xcs LOADS 0 cap_cmim w={cs_p_w} l={cs_p_l}
Xcf LOADF 0 cap_cmim w={cf_p_w} l={cf_p_l}

.option method=gear reltol=1e-4
.save v(IN) v(OUTS) v(OUTF) i(vprobe_s) i(vprobe_f)

* Ron of both devices in parallel from the tracking currents, at nine points of each ramp
* The largest step is 100 ps. A 10 ps cap took five times as long and moved no Ron by 0.01 %.
.control
tran 10p 180n 0 100p
let rs = (v(IN) - v(OUTS)) / i(vprobe_s)
let rf = (v(IN) - v(OUTF)) / i(vprobe_f)
let req = 1 / (1 / rs + 1 / rf)
let point = 0
while point < 9
  let rising = 108.5e-9 + point * 2.375e-9
  let falling = 158.5e-9 + point * 2.375e-9
  meas tran vr find v(IN) at=$&rising
  meas tran rr find req at=$&rising
  meas tran vf find v(IN) at=$&falling
  meas tran rf_point find req at=$&falling
  echo "ron: vin=$&vr ohm=$&rr"
  echo "ron: vin=$&vf ohm=$&rf_point"
  let point = point + 1
end
.endc
.end
