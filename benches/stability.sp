Residue stage core: output ripple at the end of a ten times longer amplification
.include circuits/stage_core.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* clock: seven periods, then four periods with a 250 ns phi2 ending at 575, 850, 1125, 1400 ns
* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk_a CLK_A CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n 7)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Vclk_b CLK_SOURCE CLK_A pulse(0 {vdd} 575n 100p 100p 24.9n 275n 4)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* residues of zero, mid-range and both ends of the swing: 0, +0.6, +0.78, -0.78 V in
* Each input changes 2 ns into phi1, so its edge feeds no charge through the open sampling
* switches while the amplification before it is read.
Vinp INP_SOURCE 0 pwl(0 {vcm} 577n {vcm} 578n {vcm+0.3} 852n {vcm+0.3} 853n {vcm+0.39}
+ 1127n {vcm+0.39} 1128n {vcm-0.39})
Vinn INN_SOURCE 0 pwl(0 {vcm} 577n {vcm} 578n {vcm-0.3} 852n {vcm-0.3} 853n {vcm-0.39}
+ 1127n {vcm-0.39} 1128n {vcm+0.39})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core
Xload VOUTP VOUTN xdut.phi2 xdut.phi2b xdut.phi2e xdut.phi1 VREFP VREFN VCM VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(VOUTP) v(VOUTN) v(xdut.phi2e)

.control
tran 1n 1405n
let out_diff = v(VOUTP) - v(VOUTN)
let half = v(VDD)[0] / 2
let ends = vector(4)
let ends[0] = 570e-9
let ends[1] = 845e-9
let ends[2] = 1120e-9
let ends[3] = 1395e-9
let index = 0
while index < 4
  let start = ends[index]
  meas tran t_hold when v(xdut.phi2e)=$&half fall=1 from=$&start
  * amplification ends where PHI2E starts to fall, 0.2 ns before its midpoint; the next
  * stage's sampling moves the output from there on
  let t_last = t_hold - 0.2e-9
  let t_first = t_last - 20e-9
  meas tran m_outp pp v(VOUTP) from=$&t_first to=$&t_last
  meas tran m_outn pp v(VOUTN) from=$&t_first to=$&t_last
  meas tran m_diff pp out_diff from=$&t_first to=$&t_last
  echo "ripple: case=$&index outp=$&m_outp outn=$&m_outn diff=$&m_diff"
  let index = index + 1
end
.endc
.end
