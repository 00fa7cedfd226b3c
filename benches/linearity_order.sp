Residue stage core: nonlinearity with each level right after the opposite full scale
.include circuits/stage_core.spice
.include benches/lib/next_stage_driven.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

* 25 levels, each converted right after the opposite full scale: -0.8 V before a positive
* level, +0.8 V before 0 and the negative ones. An 80 mV grid over +/-0.8 V, and +/-0.188 V
* and +/-0.212 V beside the thresholds. One conversion a clock from 200 ns; all 50 are read
* and fitted together.
Vlevel LEVEL 0 pwl(0 0 201n 0 202n -0.8 251n -0.8 252n 0.72 301n 0.72 302n 0.8 351n 0.8 352n -0.212
+ 401n -0.212 402n -0.8 451n -0.8 452n 0.24 501n 0.24 502n 0.8 551n 0.8 552n -0.8 601n -0.8
+ 602n -0.8 651n -0.8 652n 0.188 701n 0.188 702n 0.8 751n 0.8 752n -0.56 801n -0.56 802n -0.8
+ 851n -0.8 852n 0.08 901n 0.08 902n 0.8 951n 0.8 952n -0.32 1001n -0.32 1002n -0.8 1051n -0.8
+ 1052n 0.64 1101n 0.64 1102n 0.8 1151n 0.8 1152n -0.188 1201n -0.188 1202n -0.8 1251n -0.8
+ 1252n 0.8 1301n 0.8 1302n 0.8 1351n 0.8 1352n -0.08 1401n -0.08 1402n -0.8 1451n -0.8 1452n 0.4
+ 1501n 0.4 1502n 0.8 1551n 0.8 1552n -0.72 1601n -0.72 1602n -0.8 1651n -0.8 1652n 0.212
+ 1701n 0.212 1702n 0.8 1751n 0.8 1752n -0.24 1801n -0.24 1802n -0.8 1851n -0.8 1852n 0.56
+ 1901n 0.56 1902n 0.8 1951n 0.8 1952n -0.4 2001n -0.4 2002n -0.8 2051n -0.8 2052n 0.16 2101n 0.16
+ 2102n 0.8 2151n 0.8 2152n -0.64 2201n -0.64 2202n -0.8 2251n -0.8 2252n 0.32 2301n 0.32 2302n 0.8
+ 2351n 0.8 2352n -0.16 2401n -0.16 2402n -0.8 2451n -0.8 2452n 0.48 2501n 0.48 2502n 0.8 2551n 0.8
+ 2552n -0.48 2601n -0.48 2602n 0.8 2651n 0.8 2652n 0)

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
tran 1n 2705n
let vin_diff = v(VINP) - v(VINN)
let held_p = v(xnext.xcore.cs_p) - v(xnext.xcore.sum_p)
let held_n = v(xnext.xcore.cs_n) - v(xnext.xcore.sum_n)
let supply = v(VDD)[0]
let vref = v(xrefs.refp_source)[0] - v(xrefs.refn_source)[0]
let half = supply / 2
let slot = 0
while slot < 50
  let start = (250 + 50 * slot - 5) * 1e-9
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
  echo "sample: slot=$&slot vin=$&m_vin res=$&res dh=$&m_dh dl=$&m_dl vref=$&vref vdd=$&supply"
  let slot = slot + 1
end
.endc
.end
