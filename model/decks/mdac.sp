Model fit: the stage core with its decisions set by the bench, and the next stage
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice
.include stage_core_forced.spice

* stage_core_forced is circuits/stage_core.spice with QH and QBL as ports, written into the
* run folder by the model's runner. Its comparators still load and kick the inputs.

* fit levels: differential input and forced decision, four residues in each segment
* Each input lies in the segment of its decision, so no fit conversion takes a DAC step that the
* stage never takes; a forced decision across a threshold kicked the summing nodes harder than
* any real conversion and left settling errors that the fit took for scatter.
* Level k is set 1 ns into the phi1 that starts at 300 + 50 k ns, after six clocks of start-up.
.param lv0=-0.17 lv1=-0.08 lv2=0.08 lv3=0.17 lv4=0.22 lv5=0.39 lv6=0.57 lv7=0.76
+ lv8=-0.76 lv9=-0.57 lv10=-0.39 lv11=-0.22
.param d0=0 d1=0 d2=0 d3=0 d4=1 d5=1 d6=1 d7=1 d8=-1 d9=-1 d10=-1 d11=-1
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

* inputs and decisions through 50 ohm, 1 ns edges
Vinp INP_SOURCE 0 pwl(0 {vcm+lv0/2} {at(1)} {vcm+lv0/2} {at(1)+1n} {vcm+lv1/2}
+ {at(2)} {vcm+lv1/2} {at(2)+1n} {vcm+lv2/2} {at(3)} {vcm+lv2/2} {at(3)+1n} {vcm+lv3/2}
+ {at(4)} {vcm+lv3/2} {at(4)+1n} {vcm+lv4/2} {at(5)} {vcm+lv4/2} {at(5)+1n} {vcm+lv5/2}
+ {at(6)} {vcm+lv5/2} {at(6)+1n} {vcm+lv6/2} {at(7)} {vcm+lv6/2} {at(7)+1n} {vcm+lv7/2}
+ {at(8)} {vcm+lv7/2} {at(8)+1n} {vcm+lv8/2} {at(9)} {vcm+lv8/2} {at(9)+1n} {vcm+lv9/2}
+ {at(10)} {vcm+lv9/2} {at(10)+1n} {vcm+lv10/2}
+ {at(11)} {vcm+lv10/2} {at(11)+1n} {vcm+lv11/2})
Vinn INN_SOURCE 0 pwl(0 {vcm-lv0/2} {at(1)} {vcm-lv0/2} {at(1)+1n} {vcm-lv1/2}
+ {at(2)} {vcm-lv1/2} {at(2)+1n} {vcm-lv2/2} {at(3)} {vcm-lv2/2} {at(3)+1n} {vcm-lv3/2}
+ {at(4)} {vcm-lv3/2} {at(4)+1n} {vcm-lv4/2} {at(5)} {vcm-lv4/2} {at(5)+1n} {vcm-lv5/2}
+ {at(6)} {vcm-lv5/2} {at(6)+1n} {vcm-lv6/2} {at(7)} {vcm-lv6/2} {at(7)+1n} {vcm-lv7/2}
+ {at(8)} {vcm-lv7/2} {at(8)+1n} {vcm-lv8/2} {at(9)} {vcm-lv8/2} {at(9)+1n} {vcm-lv9/2}
+ {at(10)} {vcm-lv9/2} {at(10)+1n} {vcm-lv10/2}
+ {at(11)} {vcm-lv10/2} {at(11)+1n} {vcm-lv11/2})
Vqh QH_SOURCE 0 pwl(0 {d0>0.5 ? vdd : 0} {at(1)} {d0>0.5 ? vdd : 0} {at(1)+1n} {d1>0.5 ? vdd : 0}
+ {at(2)} {d1>0.5 ? vdd : 0} {at(2)+1n} {d2>0.5 ? vdd : 0}
+ {at(3)} {d2>0.5 ? vdd : 0} {at(3)+1n} {d3>0.5 ? vdd : 0}
+ {at(4)} {d3>0.5 ? vdd : 0} {at(4)+1n} {d4>0.5 ? vdd : 0}
+ {at(5)} {d4>0.5 ? vdd : 0} {at(5)+1n} {d5>0.5 ? vdd : 0}
+ {at(6)} {d5>0.5 ? vdd : 0} {at(6)+1n} {d6>0.5 ? vdd : 0}
+ {at(7)} {d6>0.5 ? vdd : 0} {at(7)+1n} {d7>0.5 ? vdd : 0}
+ {at(8)} {d7>0.5 ? vdd : 0} {at(8)+1n} {d8>0.5 ? vdd : 0}
+ {at(9)} {d8>0.5 ? vdd : 0} {at(9)+1n} {d9>0.5 ? vdd : 0}
+ {at(10)} {d9>0.5 ? vdd : 0} {at(10)+1n} {d10>0.5 ? vdd : 0}
+ {at(11)} {d10>0.5 ? vdd : 0} {at(11)+1n} {d11>0.5 ? vdd : 0})
Vqbl QBL_SOURCE 0 pwl(0 {d0<-0.5 ? vdd : 0} {at(1)} {d0<-0.5 ? vdd : 0} {at(1)+1n} {d1<-0.5 ? vdd : 0}
+ {at(2)} {d1<-0.5 ? vdd : 0} {at(2)+1n} {d2<-0.5 ? vdd : 0}
+ {at(3)} {d2<-0.5 ? vdd : 0} {at(3)+1n} {d3<-0.5 ? vdd : 0}
+ {at(4)} {d3<-0.5 ? vdd : 0} {at(4)+1n} {d4<-0.5 ? vdd : 0}
+ {at(5)} {d4<-0.5 ? vdd : 0} {at(5)+1n} {d5<-0.5 ? vdd : 0}
+ {at(6)} {d5<-0.5 ? vdd : 0} {at(6)+1n} {d6<-0.5 ? vdd : 0}
+ {at(7)} {d6<-0.5 ? vdd : 0} {at(7)+1n} {d7<-0.5 ? vdd : 0}
+ {at(8)} {d7<-0.5 ? vdd : 0} {at(8)+1n} {d8<-0.5 ? vdd : 0}
+ {at(9)} {d8<-0.5 ? vdd : 0} {at(9)+1n} {d9<-0.5 ? vdd : 0}
+ {at(10)} {d9<-0.5 ? vdd : 0} {at(10)+1n} {d10<-0.5 ? vdd : 0}
+ {at(11)} {d10<-0.5 ? vdd : 0} {at(11)+1n} {d11<-0.5 ? vdd : 0})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u
Xqh QH_SOURCE QH 0 rsil w=2u l=13u
Xqbl QBL_SOURCE QBL 0 rsil w=2u l=13u
Xdut QH QBL VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core_forced
Xload VOUTP VOUTN xdut.phi2 xdut.phi2b xdut.phi2e xdut.phi1 VREFP VREFN VCM VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(VREFP) v(VREFN) v(VCM) v(VINP) v(VINN) v(DH) v(DL) v(xdut.phi1e) v(xdut.phi2e)
+ v(xload.cs_p) v(xload.sum_p) v(xload.cs_n) v(xload.sum_n)

.control
tran 1n 905n
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
let half = v(VDD)[0] / 2
let level = 0
while level < 12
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
  echo "fit: level=$&level inp=$&m_inp inn=$&m_inn outp=$&m_p outn=$&m_n refp=$&m_refp refn=$&m_refn vcm=$&m_cm dh=$&m_dh dl=$&m_dl vdd=$&half"
  let level = level + 1
end
.endc
.end
