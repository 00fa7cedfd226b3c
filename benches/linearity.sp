Residue stage core: nonlinearity over 33 inputs
.include circuits/stage_core.spice
.include benches/lib/next_stage_driven.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

* 33 levels from -0.74 V to 0.74 V in steps of 46.25 mV, none within 15 mV of +/-Vref/4, one
* a clock from 200 ns in a fixed shuffled order that jumps across the whole range (levels 1, 32,
* 0 and 31 follow each other), so that every conversion starts from another residue
Vlevel LEVEL 0 pwl(0 0 201n 0 202n 0.185 251n 0.185 252n -0.23125 301n -0.23125 302n -0.555
+ 351n -0.555 352n -0.32375 401n -0.32375 402n 0.41625 451n 0.41625 452n 0.555
+ 501n 0.555 502n -0.13875 551n -0.13875 552n -0.37 601n -0.37 602n -0.0925
+ 651n -0.0925 652n 0.13875 701n 0.13875 702n -0.50875 751n -0.50875 752n 0.2775
+ 801n 0.2775 802n -0.69375 851n -0.69375 852n 0.74 901n 0.74 902n -0.74 951n -0.74 952n 0.69375
+ 1001n 0.69375 1002n 0.6475 1051n 0.6475 1052n 0.0925 1101n 0.0925 1102n -0.60125
+ 1151n -0.60125 1152n 0.4625 1201n 0.4625 1202n 0.23125 1251n 0.23125 1252n 0.60125
+ 1301n 0.60125 1302n -0.4625 1351n -0.4625 1352n 0.50875 1401n 0.50875 1402n 0.04625
+ 1451n 0.04625 1452n -0.185 1501n -0.185 1502n -0.04625 1551n -0.04625 1552n 0.37
+ 1601n 0.37 1602n -0.6475 1651n -0.6475 1652n -0.41625 1701n -0.41625 1702n 0.32375
+ 1751n 0.32375 1752n 0 1801n 0 1802n -0.2775)

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* levels change 1 ns after the start of each phi1, through 1 ns edges
Binp INP_SOURCE 0 V = {vcm} + v(LEVEL) / 2
Binn INN_SOURCE 0 V = {vcm} - v(LEVEL) / 2
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core
Xnext VOUTP VOUTN CLK VREFP VREFN VCM VDD_NEXT 0 next_stage_driven
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(xrefs.refp_source) v(xrefs.refn_source) v(VINP) v(VINN) v(DH) v(DL)
+ v(xnext.xcore.phi1e) v(xdut.phi1e) v(xnext.xcore.cs_p) v(xnext.xcore.sum_p) v(xnext.xcore.cs_n)
+ v(xnext.xcore.sum_n)

.control
tran 1n 1855n
let vin_diff = v(VINP) - v(VINN)
let held_p = v(xnext.xcore.cs_p) - v(xnext.xcore.sum_p)
let held_n = v(xnext.xcore.cs_n) - v(xnext.xcore.sum_n)
let supply = v(VDD)[0]
let vref = v(xrefs.refp_source)[0] - v(xrefs.refn_source)[0]
let half = supply / 2
let level = 0
while level < 33
  let start = (250 + 50 * level - 5) * 1e-9
  meas tran t_hold when v(xnext.xcore.phi1e)=$&half fall=1 from=$&start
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
