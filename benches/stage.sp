Residue stage: reconstruction error over held inputs, with the wake-up sequencer
.include circuits/residue_stage.spice
.include circuits/stage_core.spice
.include build/wake_sequencer.spice
.include benches/lib/next_stage_driven.spice
.include benches/lib/references.spice

* differential inputs of conversions 16 to 24, one conversion each, with both full-scale jumps
* (READY rises at clock 15); clock k is the CLK rising edge at 50 + 50 k ns, the first after
* SLEEP falls at 60 ns being clock 1
.param lv16=-0.10 lv17=0.75 lv18=-0.75 lv19=0.30 lv20=-0.45 lv21=0.55 lv22=0.05 lv23=-0.70
+ lv24=0.15

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references

* clock and controls through 50 ohm, 100 ps edges; SLEEP falls between edges 0 and 1
* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Vsleep SLEEP_SOURCE 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
Xsleep SLEEP_SOURCE SLEEP 0 rsil w=2u l=13u
Vrst RST_SOURCE 0 pwl(0 0 10n 0 10.1n {vdd})
Xrst RST_SOURCE RST_N 0 rsil w=2u l=13u

* inputs through 50 ohm, 1 ns edges, each level held from the start of its conversion's phi1
Vinp INP_SOURCE 0 pwl(0 {vcm} 800n {vcm}
+ 801n {vcm+lv16/2} 850n {vcm+lv16/2} 851n {vcm+lv17/2} 900n {vcm+lv17/2} 901n {vcm+lv18/2}
+ 950n {vcm+lv18/2} 951n {vcm+lv19/2} 1000n {vcm+lv19/2} 1001n {vcm+lv20/2} 1050n {vcm+lv20/2}
+ 1051n {vcm+lv21/2} 1100n {vcm+lv21/2} 1101n {vcm+lv22/2} 1150n {vcm+lv22/2} 1151n {vcm+lv23/2}
+ 1200n {vcm+lv23/2} 1201n {vcm+lv24/2})
Vinn INN_SOURCE 0 pwl(0 {vcm} 800n {vcm}
+ 801n {vcm-lv16/2} 850n {vcm-lv16/2} 851n {vcm-lv17/2} 900n {vcm-lv17/2} 901n {vcm-lv18/2}
+ 950n {vcm-lv18/2} 951n {vcm-lv19/2} 1000n {vcm-lv19/2} 1001n {vcm-lv20/2} 1050n {vcm-lv20/2}
+ 1051n {vcm-lv21/2} 1100n {vcm-lv21/2} 1101n {vcm-lv22/2} 1150n {vcm-lv22/2} 1151n {vcm-lv23/2}
+ 1200n {vcm-lv23/2} 1201n {vcm-lv24/2})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK SLEEP RST_N VOUTP VOUTN DH DL READY VDD 0 residue_stage

* next stage, on the inverted clock
Xnext VOUTP VOUTN CLK VREFP VREFN VCM VDD_NEXT 0 next_stage_driven
Cdh DH 0 5f
Cdl DL 0 5f
Cready READY 0 5f

.save v(VDD) v(xrefs.refp_source) v(xrefs.refn_source) v(VINP) v(VINN) v(DH) v(DL) v(READY) v(VOUTP) v(VOUTN) v(xnext.xcore.phi1e)
+ v(xdut.xcore.phi1e) v(xnext.xcore.cs_p) v(xnext.xcore.sum_p) v(xnext.xcore.cs_n) v(xnext.xcore.sum_n)

.control
tran 1n 1255n
let vin_diff = v(VINP) - v(VINN)
let held_p = v(xnext.xcore.cs_p) - v(xnext.xcore.sum_p)
let held_n = v(xnext.xcore.cs_n) - v(xnext.xcore.sum_n)
let supply = v(VDD)[0]
let vref = v(xrefs.refp_source)[0] - v(xrefs.refn_source)[0]
let half = supply / 2
let clock = 16
while clock <= 24
  let start = (50 + 50 * clock - 5) * 1e-9
  meas tran t_hold when v(xnext.xcore.phi1e)=$&half fall=1 from=$&start
  let start = t_hold - 30e-9
  meas tran t_sample when v(xdut.xcore.phi1e)=$&half fall=1 from=$&start
  let t_read = t_hold + 0.15e-9
  meas tran m_vin find vin_diff at=$&t_sample
  meas tran m_side_p find held_p at=$&t_read
  meas tran m_side_n find held_n at=$&t_read
  meas tran m_dh find v(DH) at=$&t_read
  meas tran m_dl find v(DL) at=$&t_read
  let res = m_side_p - m_side_n
  echo "sample: clock=$&clock vin=$&m_vin res=$&res dh=$&m_dh dl=$&m_dl vref=$&vref vdd=$&supply"
  let clock = clock + 1
end
.endc
.end
