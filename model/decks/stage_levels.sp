Model agreement: the transistor stage core at 16 held inputs that no fit uses
.include circuits/stage_core.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

* differential inputs over the three segments, none within 10 mV of +/-Vref/4
* Level k is set 1 ns into the phi1 that starts at 300 + 50 k ns, after six clocks of start-up.
.param lv0=-0.77 lv1=-0.68 lv2=-0.57 lv3=-0.49 lv4=-0.38 lv5=-0.31 lv6=-0.15 lv7=-0.06
+ lv8=0.02 lv9=0.13 lv10=0.27 lv11=0.36 lv12=0.42 lv13=0.53 lv14=0.61 lv15=0.74
.func at(k) {301n + k * 50n}

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* inputs through 50 ohm, 1 ns edges
Vinp INP_SOURCE 0 pwl(0 {vcm+lv0/2} {at(1)} {vcm+lv0/2} {at(1)+1n} {vcm+lv1/2}
+ {at(2)} {vcm+lv1/2} {at(2)+1n} {vcm+lv2/2} {at(3)} {vcm+lv2/2} {at(3)+1n} {vcm+lv3/2}
+ {at(4)} {vcm+lv3/2} {at(4)+1n} {vcm+lv4/2} {at(5)} {vcm+lv4/2} {at(5)+1n} {vcm+lv5/2}
+ {at(6)} {vcm+lv5/2} {at(6)+1n} {vcm+lv6/2} {at(7)} {vcm+lv6/2} {at(7)+1n} {vcm+lv7/2}
+ {at(8)} {vcm+lv7/2} {at(8)+1n} {vcm+lv8/2} {at(9)} {vcm+lv8/2} {at(9)+1n} {vcm+lv9/2}
+ {at(10)} {vcm+lv9/2} {at(10)+1n} {vcm+lv10/2}
+ {at(11)} {vcm+lv10/2} {at(11)+1n} {vcm+lv11/2}
+ {at(12)} {vcm+lv11/2} {at(12)+1n} {vcm+lv12/2}
+ {at(13)} {vcm+lv12/2} {at(13)+1n} {vcm+lv13/2}
+ {at(14)} {vcm+lv13/2} {at(14)+1n} {vcm+lv14/2}
+ {at(15)} {vcm+lv14/2} {at(15)+1n} {vcm+lv15/2})
Vinn INN_SOURCE 0 pwl(0 {vcm-lv0/2} {at(1)} {vcm-lv0/2} {at(1)+1n} {vcm-lv1/2}
+ {at(2)} {vcm-lv1/2} {at(2)+1n} {vcm-lv2/2} {at(3)} {vcm-lv2/2} {at(3)+1n} {vcm-lv3/2}
+ {at(4)} {vcm-lv3/2} {at(4)+1n} {vcm-lv4/2} {at(5)} {vcm-lv4/2} {at(5)+1n} {vcm-lv5/2}
+ {at(6)} {vcm-lv5/2} {at(6)+1n} {vcm-lv6/2} {at(7)} {vcm-lv6/2} {at(7)+1n} {vcm-lv7/2}
+ {at(8)} {vcm-lv7/2} {at(8)+1n} {vcm-lv8/2} {at(9)} {vcm-lv8/2} {at(9)+1n} {vcm-lv9/2}
+ {at(10)} {vcm-lv9/2} {at(10)+1n} {vcm-lv10/2}
+ {at(11)} {vcm-lv10/2} {at(11)+1n} {vcm-lv11/2}
+ {at(12)} {vcm-lv11/2} {at(12)+1n} {vcm-lv12/2}
+ {at(13)} {vcm-lv12/2} {at(13)+1n} {vcm-lv13/2}
+ {at(14)} {vcm-lv13/2} {at(14)+1n} {vcm-lv14/2}
+ {at(15)} {vcm-lv14/2} {at(15)+1n} {vcm-lv15/2})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core
Xload VOUTP VOUTN xdut.phi2 xdut.phi2b xdut.phi2e xdut.phi1 VREFP VREFN VCM VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(VREFP) v(VREFN) v(VCM) v(VINP) v(VINN) v(DH) v(DL) v(xdut.phi1e) v(xdut.phi2e)
+ v(xload.cs_p) v(xload.sum_p) v(xload.cs_n) v(xload.sum_n)

.control
tran 1n 1105n
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
let half = v(VDD)[0] / 2
let level = 0
while level < 16
  let start = (300 + 50 * level + 5) * 1e-9
  meas tran t_sample when v(xdut.phi1e)=$&half fall=1 from=$&start
  let start = t_sample + 5e-9
  meas tran t_hold when v(xdut.phi2e)=$&half fall=1 from=$&start
  let t_read = t_hold + 0.15e-9
  meas tran m_inp find v(VINP) at=$&t_sample
  meas tran m_inn find v(VINN) at=$&t_sample
  meas tran m_refp find v(VREFP) at=$&t_read
  meas tran m_refn find v(VREFN) at=$&t_read
  meas tran m_cm find v(VCM) at=$&t_read
  meas tran m_p find held_p at=$&t_read
  meas tran m_n find held_n at=$&t_read
  meas tran m_dh find v(DH) at=$&t_read
  meas tran m_dl find v(DL) at=$&t_read
  echo "stage: level=$&level inp=$&m_inp inn=$&m_inn outp=$&m_p outn=$&m_n refp=$&m_refp refn=$&m_refn vcm=$&m_cm dh=$&m_dh dl=$&m_dl vdd=$&half"
  let level = level + 1
end
.endc
.end
