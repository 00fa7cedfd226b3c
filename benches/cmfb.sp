Residue stage core: output common mode after +50 mV and -50 mV input common-mode steps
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

* differential input cycling through -0.5, +0.05 and +0.6 V, so D changes every conversion
Vfirst FIRST 0 pulse(0 1 51n 1n 1n 99n 150n)
Vsecond SECOND 0 pulse(0 1 101n 1n 1n 49n 150n)
* input common mode: +50 mV from the phi1 that starts at 250 ns, back to VCM from 700 ns
Vcm_step CM_STEP 0 pwl(0 0 251n 0 252n 0.05 701n 0.05 702n 0)
Binp INP_SOURCE 0 V = {vcm} + v(CM_STEP) + (-0.5 + 0.55 * (v(FIRST) + v(SECOND))) / 2
Binn INN_SOURCE 0 V = {vcm} + v(CM_STEP) - (-0.5 + 0.55 * (v(FIRST) + v(SECOND))) / 2
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core
Xload VOUTP VOUTN xdut.phi2 xdut.phi2b xdut.phi2e xdut.phi1 VREFP VREFN VCM VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(VOUTP) v(VOUTN) v(xdut.phi2e) v(xrefs.cm_source)

.control
tran 1n 1105n
let half = v(VDD)[0] / 2
let vcm_level = v(xrefs.cm_source)[0]
* the conversion sampled after each step is read at 300 ns and 750 ns; eight in all
let steps = vector(2)
let steps[0] = 1
let steps[1] = -1
let firsts = vector(2)
let firsts[0] = 295e-9
let firsts[1] = 745e-9
let index = 0
while index < 2
  let clock = 1
  while clock <= 8
    let start = firsts[index] + (clock - 1) * 50e-9
    meas tran t_hold when v(xdut.phi2e)=$&half fall=1 from=$&start
    let t_read = t_hold - 0.1e-9
    meas tran m_cm find v(VOUTP) at=$&t_read
    meas tran m_cmn find v(VOUTN) at=$&t_read
    let cm = (m_cm + m_cmn) / 2
    let step = steps[index]
    echo "cm: step=$&step clock=$&clock cm=$&cm vcm=$&vcm_level"
    let clock = clock + 1
  end
  let index = index + 1
end
.endc
.end
