* Bootstrapped sampling switch and boosted VCM switch: Ron, device stress, power and sleep current

.param vlo = {vcm - 0.4}
.param vhi = {vcm + 0.4}
.csparam vlo = {vlo}
.csparam vhi = {vhi}
.csparam vddv = {vdd}
.csparam vcmv = {vcm}
.csparam vrefpv = {vrefp}
.csparam vrefnv = {vrefn}

* supplies, the clock drivers on their own so that VDD and VDDVCM carry the switches alone
Vdd vdd 0 {vdd}
Vddvcm vddvcm 0 {vdd}
Vddclk vddclk 0 {vdd}
Vcmsrc vcmsrc 0 {vcm}
Xrcm vcmsrc vcmref 0 rsil w=4u l=4.6u
Vrefpsrc vrefpsrc 0 {vrefp}
Xrrefp vrefpsrc vrefp 0 rsil w=4u l=4.6u
Vrefnsrc vrefnsrc 0 {vrefn}
Xrrefn vrefnsrc vrefn 0 rsil w=4u l=4.6u

* clock, T = 50 ns, stopped low from 300 ns for the sleep current
Vclk clk 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 55n 0 55.1n {vdd} 80n {vdd} 80.1n 0
+ 105n 0 105.1n {vdd} 130n {vdd} 130.1n 0 155n 0 155.1n {vdd} 180n {vdd} 180.1n 0
+ 205n 0 205.1n {vdd} 230n {vdd} 230.1n 0 255n 0 255.1n {vdd} 280n {vdd} 280.1n 0)
Xclk1 clkb clk vddclk 0 sg13g2_inv_1
Xclk2 phi1 clkb vddclk 0 sg13g2_inv_4
Xclk3 phi1b phi1 vddclk 0 sg13g2_inv_4

* input from 50 ohm: held at the range ends, one rising and one falling ramp across the
* whole range inside phi1 (108 to 128 ns and 208 to 228 ns)
Vinsrc insrc 0 pwl(0 {vlo} 108n {vlo} 128n {vhi} 208n {vhi} 228n {vlo})
Xrin insrc in 0 rsil w=2u l=13u

* sampling switch, Cs and Cf bottom plates through current probes
Xdut in outs outf phi1 phi1b vdd 0 bootstrap_switch
Vprobe_s outs loads 0
Vprobe_f outf loadf 0
Xcs loads 0 cap_cmim w=16.33u l=16.33u
Xcf loadf 0 cap_cmim w=16.33u l=16.33u

* VCM switch, on in a 20 ns window of each cycle from 57 ns on, the plate set to VREFP or
* VREFN between windows by kit devices standing in for the other DAC switches
Von onsrc 0 pwl(0 0 57n 0 57.1n {vdd} 77n {vdd} 77.1n 0 107n 0 107.1n {vdd} 127n {vdd} 127.1n 0)
Xon1 onb onsrc vddclk 0 sg13g2_inv_1
Xon2 on onb vddclk 0 sg13g2_inv_1
Vsetp setp 0 pwl(0 0 30n 0 30.1n {vdd} 50n {vdd} 50.1n 0)
Vsetn setn 0 pwl(0 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0)
Xsetpinv setpb setp vddclk 0 sg13g2_inv_1
Xsetp vrefp setpb plate vddclk sg13_lv_pmos w=4u l=0.13u ng=1
Xsetn vrefn setn plate 0 sg13_lv_nmos w=4u l=0.13u ng=1
Xvcm vcmref plate on onb vddvcm 0 vcm_switch
Vprobe_p plate loadp 0
Xcp loadp 0 cap_cmim w=16.33u l=16.33u

.option method=gear reltol=1e-4
.tran 10p 500n
.save v(in) v(outs) v(outf) i(vprobe_s) i(vprobe_f) i(vdd) v(vdd) i(vddvcm) v(vddvcm) v(phi1) v(phi1b) v(on) v(onb)
+ v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.link) v(xdut.clock) v(xdut.hold) v(xdut.stack)
+ v(vcmref) v(plate) i(vprobe_p) v(xvcm.gate) v(xvcm.top) v(xvcm.bottom) v(xvcm.link) v(xvcm.clock) v(xvcm.hold) v(xvcm.stack)

.control
run

* Ron from the tracking current of each ramp, where the current is at least half its ramp value
let rate = (vhi - vlo) / 20e-9
let ifull = 400e-15 * rate
let ramp = ((time gt 108.5e-9) and (time lt 127.8e-9)) or ((time gt 208.5e-9) and (time lt 227.8e-9))
let flowing = (abs(i(vprobe_s)) gt 0.5 * ifull) and (abs(i(vprobe_f)) gt 0.5 * ifull)
let inrange = (v(in) ge vlo - 1e-3) and (v(in) le vhi + 1e-3)
let use = ramp and flowing and inrange
let rs = (v(in) - v(outs)) / (i(vprobe_s) + 1e-12)
let rf = (v(in) - v(outf)) / (i(vprobe_f) + 1e-12)
let req = 1 / (1 / rs + 1 / rf)
let samples = mean(use) * length(use)
if samples lt 100
  echo "too few tracking samples"
  quit 1
end
let ron_ohm_max = vecmax(req * use)
let rs_max = vecmax(rs * use)
let rf_max = vecmax(rf * use)
let ron_switch_ohm_max = 0.5 * (rs_max + rf_max + abs(rs_max - rf_max))
let tau_ps = 1e12 * ron_ohm_max * 800e-15

* device stress: every terminal pair of every device, after start-up and through sleep
set boot = ( v(in)-v(xdut.gate) v(xdut.gate)-v(outs) v(in)-v(outs) v(xdut.gate)-v(outf) v(in)-v(outf) )
set boot = ( $boot v(vdd)-v(xdut.gate) v(xdut.gate)-v(xdut.top) v(vdd)-v(xdut.top) )
set boot = ( $boot v(xdut.bottom)-v(xdut.hold) v(xdut.hold) v(xdut.bottom) v(xdut.clock)-v(phi1b) v(phi1b)-v(vdd) )
set boot = ( $boot v(xdut.hold)-v(vdd) v(phi1)-v(vdd) v(xdut.hold)-v(xdut.stack) v(phi1)-v(xdut.stack) v(xdut.hold)-v(phi1) )
set boot = ( $boot v(xdut.stack) v(xdut.clock)-v(xdut.stack) v(xdut.clock) v(xdut.hold) )
set boot = ( $boot v(xdut.clock)-v(vdd) v(phi1b)-v(xdut.bottom) v(xdut.gate)-v(vdd) v(xdut.gate)-v(xdut.clock) )
set boot = ( $boot v(xdut.top)-v(xdut.link) v(xdut.link)-v(xdut.gate) v(xdut.top)-v(xdut.gate) )
set boot = ( $boot v(vdd)-v(xdut.clock) v(xdut.clock)-v(xdut.link) v(vdd)-v(xdut.link) v(xdut.link)-v(phi1) )
set boot = ( $boot v(phi1)-v(xdut.bottom) v(xdut.link)-v(xdut.bottom) v(xdut.gate)-v(xdut.bottom) v(xdut.clock)-v(xdut.bottom) )
set boot = ( $boot v(in)-v(xdut.bottom) v(xdut.hold)-v(xdut.clock) )
set vcms = ( v(vcmref)-v(xvcm.gate) v(xvcm.gate)-v(plate) v(vcmref)-v(plate) v(vddvcm)-v(xvcm.gate) )
set vcms = ( $vcms v(xvcm.gate)-v(xvcm.top) v(vddvcm)-v(xvcm.top) v(xvcm.bottom)-v(xvcm.hold) v(xvcm.hold) v(xvcm.bottom) )
set vcms = ( $vcms v(xvcm.hold)-v(vddvcm) v(on)-v(vddvcm) v(xvcm.hold)-v(xvcm.stack) v(on)-v(xvcm.stack) v(xvcm.hold)-v(on) )
set vcms = ( $vcms v(xvcm.stack) v(xvcm.clock)-v(xvcm.stack) v(xvcm.clock) )
set vcms = ( $vcms v(xvcm.clock)-v(onb) v(onb)-v(vddvcm) v(xvcm.clock)-v(vddvcm) v(onb)-v(xvcm.bottom) v(xvcm.gate)-v(vddvcm) )
set vcms = ( $vcms v(xvcm.gate)-v(xvcm.clock) v(xvcm.top)-v(xvcm.link) v(xvcm.link)-v(xvcm.gate) )
set vcms = ( $vcms v(xvcm.top)-v(xvcm.gate) v(vddvcm)-v(xvcm.clock) v(xvcm.clock)-v(xvcm.link) v(vddvcm)-v(xvcm.link) )
set vcms = ( $vcms v(xvcm.link)-v(on) v(on)-v(xvcm.bottom) v(xvcm.clock)-v(xvcm.bottom) v(xvcm.link)-v(xvcm.bottom) )
set vcms = ( $vcms v(xvcm.gate)-v(xvcm.bottom) v(vcmref)-v(xvcm.bottom) v(xvcm.hold)-v(xvcm.clock) )
let late = time gt 40e-9
let vstress_max_v = 0
foreach pair $boot
  let stress = vecmax(late * abs($pair))
  if stress > vstress_max_v
    let vstress_max_v = stress
    set worst = $pair
  end
end
echo "worst bootstrap pair: $worst"
let vcm_vstress_max_v = 0
foreach pair $vcms
  let stress = vecmax(late * abs($pair))
  if stress > vcm_vstress_max_v
    let vcm_vstress_max_v = stress
    set worst = $pair
  end
end
echo "worst VCM switch pair: $worst"

* VCM switch: settling to 1 mV after ON rises, and Ron when a fifth of the step is left
let half = vddv / 2
let above = vcmv + 1e-3
let below = vcmv - 1e-3
let fifth_above = vcmv + 0.2 * (vrefpv - vcmv)
let fifth_below = vcmv - 0.2 * (vcmv - vrefnv)
meas tran on_up when v(on) = $&half rise=1 from=55n
meas tran set_up when v(plate) = $&above fall=1 from=57n
meas tran on_down when v(on) = $&half rise=1 from=105n
meas tran set_down when v(plate) = $&below rise=1 from=107n
meas tran at_up when v(plate) = $&fifth_above fall=1 from=57n
meas tran at_down when v(plate) = $&fifth_below rise=1 from=107n
if (set_up le on_up) or (set_down le on_down) or (at_up le on_up) or (at_down le on_down)
  echo "VCM switch did not settle"
  quit 1
end
let turnon_up = set_up - on_up
let turnon_down = set_down - on_down
let vcm_turnon_ns = 0.5e9 * (turnon_up + turnon_down + abs(turnon_up - turnon_down))
let vcmr = (v(vcmref) - v(plate)) / (i(vprobe_p) + 1e-15)
meas tran ron_up find vcmr at=$&at_up
meas tran ron_down find vcmr at=$&at_down
let vcm_ron_ohm = 0.5 * (ron_up + ron_down + abs(ron_up - ron_down))

* power over five running cycles, and the sleep current with the clock stopped
meas tran idd_run avg i(vdd) from=50n to=300n
meas tran idd_sleep avg i(vdd) from=450n to=500n
meas tran ivcm_run avg i(vddvcm) from=50n to=150n
meas tran ivcm_sleep avg i(vddvcm) from=450n to=500n
let power_uw = -1e6 * vddv * idd_run
let sleep_na = -1e9 * idd_sleep
let vcm_power_uw = -1e6 * vddv * ivcm_run
let vcm_sleep_na = -1e9 * ivcm_sleep

echo "ron_ohm_max = $&ron_ohm_max"
echo "ron_switch_ohm_max = $&ron_switch_ohm_max"
echo "tau_ps = $&tau_ps"
echo "vstress_max_v = $&vstress_max_v"
echo "vcm_ron_ohm = $&vcm_ron_ohm"
echo "vcm_turnon_ns = $&vcm_turnon_ns"
echo "vcm_vstress_max_v = $&vcm_vstress_max_v"
echo "power_uw = $&power_uw"
echo "sleep_na = $&sleep_na"
echo "vcm_power_uw = $&vcm_power_uw"
echo "vcm_sleep_na = $&vcm_sleep_na"
.endc

.end
