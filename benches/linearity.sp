Residue stage core: nonlinearity over 33 inputs
.include circuits/stage_core.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

* 33 levels from -0.74 V to 0.74 V, none within 15 mV of +/-Vref/4; one a clock from 200 ns
.param first=-0.74 step=0.04625 start=201n period=50n

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* staircase generator with 1 ns edges at the start of each phi1
Bstair STAIR 0 V = {first} + {step} * max(0, floor(max(0, time - {start}) / {period}) - 1
+ + min(1, (max(0, time - {start}) - {period} * floor(max(0, time - {start}) / {period})) / 1n))
Binp INP_SOURCE 0 V = {vcm} + v(STAIR) / 2
Binn INN_SOURCE 0 V = {vcm} - v(STAIR) / 2
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core
Xload VOUTP VOUTN xdut.phi2 xdut.phi2b xdut.phi2e xdut.phi1 VREFP VREFN VCM VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(xrefs.refp_source) v(xrefs.refn_source) v(VINP) v(VINN) v(DH) v(DL)
+ v(xdut.phi2e) v(xdut.phi1e) v(xload.cs_p) v(xload.sum_p) v(xload.cs_n) v(xload.sum_n)

.control
tran 1n 1855n
let vin_diff = v(VINP) - v(VINN)
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
let supply = v(VDD)[0]
let vref = v(xrefs.refp_source)[0] - v(xrefs.refn_source)[0]
let half = supply / 2
let level = 0
while level < 33
  let start = (250 + 50 * level - 5) * 1e-9
  meas tran t_hold when v(xdut.phi2e)=$&half fall=1 from=$&start
  let start = t_hold - 30e-9
  meas tran t_sample when v(xdut.phi1e)=$&half fall=1 from=$&start
  let t_read = t_hold + 0.15e-9
  meas tran m_vin find vin_diff at=$&t_sample
  meas tran m_side_p find held_p at=$&t_read
  meas tran m_side_n find held_n at=$&t_read
  meas tran m_dh find v(DH) at=$&t_read
  meas tran m_dl find v(DL) at=$&t_read
  let res = m_side_p - m_side_n
  echo "sample: level=$&level vin=$&m_vin res=$&res dh=$&m_dh dl=$&m_dl vref=$&vref vdd=$&supply"
  let level = level + 1
end
.endc
.end
