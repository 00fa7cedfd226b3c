Residue stage: clocks from the wake command to settled residues, input common mode 50 mV high
.include circuits/residue_stage.spice
.include circuits/stage_core.spice
.include build/wake_sequencer.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references

* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
* converting from the first wake, asleep from 880 ns, woken again at 1080 ns (edge k at 1050 + 50 k ns)
Vsleep SLEEP_SOURCE 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 880n 0 880.1n {vdd} 1080n {vdd} 1080.1n 0)
Xsleep SLEEP_SOURCE SLEEP 0 rsil w=2u l=13u
Vrst RST_SOURCE 0 pwl(0 0 10n 0 10.1n {vdd})
Xrst RST_SOURCE RST_N 0 rsil w=2u l=13u

* differential input cycling through -0.5, +0.05 and +0.6 V, common mode 50 mV high
Vfirst FIRST 0 pulse(0 1 51n 1n 1n 99n 150n)
Vsecond SECOND 0 pulse(0 1 101n 1n 1n 49n 150n)
Binp INP_SOURCE 0 V = {vcm} + 0.05 + (-0.5 + 0.55 * (v(FIRST) + v(SECOND))) / 2
Binn INN_SOURCE 0 V = {vcm} + 0.05 - (-0.5 + 0.55 * (v(FIRST) + v(SECOND))) / 2
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK SLEEP RST_N VOUTP VOUTN DH DL READY VDD 0 residue_stage
Xload VOUTP VOUTN xdut.xcore.phi2 xdut.xcore.phi2b xdut.xcore.phi2e xdut.xcore.phi1 VREFP VREFN VCM
+ VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f
Cready READY 0 5f

.save v(VDD) v(xrefs.refp_source) v(xrefs.refn_source) v(VINP) v(VINN) v(DH) v(DL) v(READY)
+ v(xdut.xcore.phi2e) v(xdut.xcore.phi1e) v(xload.cs_p) v(xload.sum_p) v(xload.cs_n) v(xload.sum_n)
+ v(SLEEP) v(xdut.bias_en) v(xdut.amp_en) v(xdut.cm_preset) v(VOUTP) v(VOUTN)

.control
tran 1n 2255n
let vin_diff = v(VINP) - v(VINN)
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
let supply = v(VDD)[0]
let vref = v(xrefs.refp_source)[0] - v(xrefs.refn_source)[0]
let half = supply / 2
* the stage must have slept: READY low before the wake command
meas tran m_ready_asleep find v(READY) at=1075n
if m_ready_asleep > half
  echo "READY stayed high in sleep"
  quit 1
end
let clock = 7
while clock <= 24
  let start = (1050 + 50 * clock - 5) * 1e-9
  meas tran t_hold when v(xdut.xcore.phi2e)=$&half fall=1 from=$&start
  let start = t_hold - 30e-9
  meas tran t_sample when v(xdut.xcore.phi1e)=$&half fall=1 from=$&start
  let t_read = t_hold + 0.15e-9
  meas tran m_vin find vin_diff at=$&t_sample
  meas tran m_side_p find held_p at=$&t_read
  meas tran m_side_n find held_n at=$&t_read
  meas tran m_dh find v(DH) at=$&t_read
  meas tran m_dl find v(DL) at=$&t_read
  meas tran m_ready find v(READY) at=$&t_read
  let res = m_side_p - m_side_n
  echo "wake: clock=$&clock vin=$&m_vin res=$&res dh=$&m_dh dl=$&m_dl ready=$&m_ready vref=$&vref vdd=$&supply"
  let clock = clock + 1
end

* wake sequence for the datasheet
let vout_diff = v(VOUTP) - v(VOUTN)
wrdata wakeup_wave.txt v(SLEEP) v(xdut.bias_en) v(xdut.amp_en) v(xdut.cm_preset) v(READY) vout_diff
.endc
.end
