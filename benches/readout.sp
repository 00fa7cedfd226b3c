Residue stage core: read-out of the residue by the next stage, and the kick on the outputs at PHI2E
.include circuits/stage_core.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* held inputs, one in each segment and two in the middle one, all at least 50 mV from the
* thresholds: +0.6 V (D = +1), +0.15 V and -0.15 V (D = 0), -0.6 V (D = -1)
* Each level changes 10 ns into phi2 and is read at the PHI2E edges that follow.
Vinp INP_SOURCE 0 pwl(0 {vcm+0.3} 335n {vcm+0.3} 336n {vcm+0.075} 435n {vcm+0.075} 436n {vcm-0.075}
+ 535n {vcm-0.075} 536n {vcm-0.3})
Vinn INN_SOURCE 0 pwl(0 {vcm-0.3} 335n {vcm-0.3} 336n {vcm-0.075} 435n {vcm-0.075} 436n {vcm+0.075}
+ 535n {vcm+0.075} 536n {vcm+0.3})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core
Xload VOUTP VOUTN xdut.phi2 xdut.phi2b xdut.phi2e xdut.phi1 VREFP VREFN VCM VDD_NEXT 0 next_stage
Xdh DH 0 cparasitic c=5f
Xdl DL 0 cparasitic c=5f

.csparam supply = {vdd}
.save v(VOUTP) v(VOUTN) v(xdut.phi2e) v(xdut.phi2) v(xload.cs_p) v(xload.sum_p) v(xload.cs_n)
+ v(xload.sum_n)

.control
tran 1n 605n
let half = supply/2
let outputs = v(VOUTP) - v(VOUTN)
let held = (v(xload.cs_p) - v(xload.sum_p)) - (v(xload.cs_n) - v(xload.sum_n))

* reads at the PHI2E edges after 290 ns
* before: VOUTP - VOUTN as PHI2E starts to fall (95% of VDD)
* held: the next stage's plates 0.15 ns after PHI2E's midpoint, as the other benches read
* drift: the outputs' own move over the 0.2 ns ahead of the before time, the ringamp's part
* kick: largest move of either output from the before time to PHI2's midpoint, where the
* next stage's comparators open their input switches
* The ringamp may still creep while the edge passes, so each difference is also given
* against the outputs extrapolated from their drift to PHI2E's midpoint.
let worst = 0
let worst_extrapolated = 0
let kick = 0
let drift = 0
let count = 0
let top = 0.95*supply
foreach start 290n 340n 390n 440n 490n 540n 590n
  let t_start = -1
  let t_edge = -1
  let t_open = -1
  meas tran t_start when v(xdut.phi2e)=$&top fall=1 from=$start
  meas tran t_edge when v(xdut.phi2e)=half fall=1 from=$start
  meas tran t_open when v(xdut.phi2)=half fall=1 from=$start
  if t_start < $start | t_edge < t_start | t_open < t_edge
    echo "no PHI2E or PHI2 edge after $start"
    quit 1
  end
  let t_earlier = t_start - 0.2e-9
  let t_read = t_edge + 0.15e-9
  meas tran out_before find outputs at=$&t_start
  meas tran out_earlier find outputs at=$&t_earlier
  meas tran held_read find held at=$&t_read
  meas tran p_before find v(VOUTP) at=$&t_start
  meas tran n_before find v(VOUTN) at=$&t_start
  meas tran p_max max v(VOUTP) from=$&t_start to=$&t_open
  meas tran p_min min v(VOUTP) from=$&t_start to=$&t_open
  meas tran n_max max v(VOUTN) from=$&t_start to=$&t_open
  meas tran n_min min v(VOUTN) from=$&t_start to=$&t_open
  let move = out_before - out_earlier
  let difference = held_read - out_before
  let extrapolated = held_read - (out_before + move*(t_edge - t_start)/0.2e-9)
  let residue_mv = 1000*held_read
  let difference_mv = 1000*difference
  let extrapolated_mv = 1000*extrapolated
  let move_mv = 1000*move
  echo "read at $start: residue $&residue_mv mV, held minus outputs $&difference_mv mV, $&extrapolated_mv mV extrapolated, drift $&move_mv mV"
  if abs(difference) > worst
    let worst = abs(difference)
  end
  if abs(extrapolated) > worst_extrapolated
    let worst_extrapolated = abs(extrapolated)
  end
  if abs(move) > drift
    let drift = abs(move)
  end
  foreach d p_max-p_before p_before-p_min n_max-n_before n_before-n_min
    if ($d) > kick
      let kick = $d
    end
  end
  let count = count + 1
end
if count < 7
  echo "only $&count reads"
  quit 1
end

let readout_mv = 1000*worst
let readout_extrapolated_mv = 1000*worst_extrapolated
let kick_mv = 1000*kick
let drift_mv = 1000*drift
echo "readout_mv = $&readout_mv"
echo "readout_extrapolated_mv = $&readout_extrapolated_mv"
echo "kick_mv = $&kick_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
