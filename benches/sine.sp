Residue stage core: coherent sine of 31 cycles in 64 conversions
.include circuits/stage_core.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

* 9.6875 MHz (31/64 of 20 MS/s) at -0.5 dBFS, full scale 2 Vref peak to peak differential.
* Conversion k is the one whose phi1 starts at 50 (warmup + k) ns. The six warm-up clocks convert
* the sine too, and let the outputs' common mode settle from the operating point as in the
* memory bench.
.param warmup=6 conversions=64 frequency=9.6875e6
.param amplitude={(vrefp - vrefn) * pow(10, -0.5 / 20)}
.csparam warmup={warmup}
.csparam conversions={conversions}

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* input through 50 ohm of rsil a side
Vinp INP_SOURCE 0 sin({vcm} {amplitude / 2} {frequency} 0 0 0)
Vinn INN_SOURCE 0 sin({vcm} {-amplitude / 2} {frequency} 0 0 0)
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
let stop = (warmup + conversions) * 50e-9 + 5e-9
tran 1n $&stop
let vin_diff = v(VINP) - v(VINN)
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
let supply = v(VDD)[0]
let vref = v(xrefs.refp_source)[0] - v(xrefs.refn_source)[0]
let half = supply / 2

* one record a conversion: the input as the summing nodes open, decisions and residue as the
* next stage holds them
let index = 0
while index < conversions
  let start = (50 * (warmup + index) + 45) * 1e-9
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
  echo "conversion: index=$&index time=$&t_sample vin=$&m_vin dh=$&m_dh dl=$&m_dl res=$&res vref=$&vref vdd=$&supply"
  let index = index + 1
end
.endc
.end
