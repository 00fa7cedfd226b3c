Residue stage core: settling of 0.4 V and 0.8 V residues of both signs against a ten times longer amplification
.include circuits/stage_core.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* clock: ten periods, then four times a 250 ns phi2 after three periods
* Normal conversions end at 450, 825, 1200 and 1575 ns, long ones 275 ns after each.
* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk_a CLK_A CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n 10)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Vclk_b CLK_B CLK_A pulse(0 {vdd} 725n 100p 100p 24.9n 50n 3)
Vclk_c CLK_C CLK_B pulse(0 {vdd} 1100n 100p 100p 24.9n 50n 3)
Vclk_d CLK_D CLK_C pulse(0 {vdd} 1475n 100p 100p 24.9n 50n 3)
Vclk_e CLK_SOURCE CLK_D pulse(0 {vdd} 1850n 100p 100p 24.9n 50n 1)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* differential inputs and residues: +0.6 V (D = +1, +0.4 V), -0.6 V (D = -1, -0.4 V) from 728 ns,
* +0.8 V (D = +1, +0.8 V) from 1103 ns and -0.8 V (D = -1, -0.8 V) from 1478 ns
* Each input changes 2 ns into phi1, so its edge feeds no charge through the open sampling
* switches while the long amplification before it is read.
Vinp INP_SOURCE 0 pwl(0 {vcm+0.3} 727n {vcm+0.3} 728n {vcm-0.3} 1102n {vcm-0.3} 1103n {vcm+0.4}
+ 1477n {vcm+0.4} 1478n {vcm-0.4})
Vinn INN_SOURCE 0 pwl(0 {vcm-0.3} 727n {vcm-0.3} 728n {vcm+0.3} 1102n {vcm+0.3} 1103n {vcm-0.4}
+ 1477n {vcm-0.4} 1478n {vcm+0.4})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core
Xload VOUTP VOUTN xdut.phi2 xdut.phi2b xdut.phi2e xdut.phi1 VREFP VREFN VCM VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(xdut.phi2e) v(xload.cs_p) v(xload.sum_p) v(xload.cs_n) v(xload.sum_n) v(VOUTP) v(VOUTN)

.control
tran 1n 1855n
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
let half = v(VDD)[0] / 2
let reads = vector(8)
let edges = vector(8)
let edges[0] = 445e-9
let edges[1] = 720e-9
let edges[2] = 820e-9
let edges[3] = 1095e-9
let edges[4] = 1195e-9
let edges[5] = 1470e-9
let edges[6] = 1570e-9
let edges[7] = 1845e-9
let index = 0
while index < 8
  let start = edges[index]
  meas tran t_hold when v(xdut.phi2e)=$&half fall=1 from=$&start
  let t_read = t_hold + 0.15e-9
  meas tran m_side_p find held_p at=$&t_read
  meas tran m_side_n find held_n at=$&t_read
  let reads[index] = m_side_p - m_side_n
  let index = index + 1
end
let normal = reads[0]
let long = reads[1]
echo "settle: sign=1 normal=$&normal long=$&long"
let normal = reads[2]
let long = reads[3]
echo "settle: sign=-1 normal=$&normal long=$&long"
let normal = reads[4]
let long = reads[5]
echo "settle_full: sign=1 normal=$&normal long=$&long"
let normal = reads[6]
let long = reads[7]
echo "settle_full: sign=-1 normal=$&normal long=$&long"

* output waveform for the datasheet
let vout_diff = v(VOUTP) - v(VOUTN)
wrdata settling_wave.txt vout_diff v(xdut.phi2e)
.endc
.end
