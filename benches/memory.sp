Residue stage core: memory of the previous conversion, each level after -FS and after +FS
.include circuits/stage_core.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

* Slot order -FS, L0, +FS, L0, -FS, L1, +FS, L1, ... with ten levels from -0.72 V to 0.72 V,
* at least 40 mV from +/-Vref/4. Slot n is the conversion whose phi1 starts at 50 (warmup + n) ns.
* Six warm-up clocks, which convert -FS. From the operating point the outputs' common mode starts
* 0.2 to 0.47 V low and comes within 10 mV of its final level by the sixth conversion at every
* corner, so the first jump and the first read start from a settled common mode. The jumps
* themselves move it by up to 8 mV.
.param warmup=6 levels=10 full=0.78 first=-0.72 step=0.16 period=50n
.param start={warmup * period + 1n}
.csparam warmup={warmup}
.csparam levels={levels}

* The slot number is taken from time itself, because a node voltage holding it sits a hair below
* the integer at fast and picked the wrong level.
.func slot_number(t) {floor(max(0, t - start) / period)}
.func slot_level(n) {(n - 4 * floor(n / 4)) == 0 ? -full : ((n - 4 * floor(n / 4)) == 2 ? full
+ : first + step * floor(n / 4))}

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* slot levels with 1 ns edges, 1 ns into each phi1
Bdiff DIFF 0 V = slot_level(max(0, slot_number(time) - 1)) + (slot_level(slot_number(time))
+ - slot_level(max(0, slot_number(time) - 1))) * min(1, (max(0, time - start) - period
+ * slot_number(time)) / 1n)
Binp INP_SOURCE 0 V = {vcm} + v(DIFF) / 2
Binn INN_SOURCE 0 V = {vcm} - v(DIFF) / 2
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
let slots = 4 * levels
let stop = (warmup + slots) * 50e-9 + 5e-9
tran 1n $&stop
let vin_diff = v(VINP) - v(VINN)
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
let supply = v(VDD)[0]
let vref = v(xrefs.refp_source)[0] - v(xrefs.refn_source)[0]
let reset_level = v(xrefs.refn_source)[0]
let half = supply / 2

* Jump slots print jump records; level slots print memory records with the input of the slot
* before, which the post script checks is a full-scale jump.
let slot = 0
let level = 0
let previous = 0
while slot < slots
  let start = (50 * (warmup + slot) + 45) * 1e-9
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
  let cm = (m_side_p + m_side_n) / 2 + reset_level
  let odd = slot - 2 * floor(slot / 2)
  if odd > 0.5
    echo "memory: slot=$&slot level=$&level previous=$&previous time=$&t_sample vin=$&m_vin res=$&res dh=$&m_dh dl=$&m_dl vref=$&vref vdd=$&supply cm=$&cm"
    if slot - 4 * floor(slot / 4) > 2.5
      let level = level + 1
    end
  else
    echo "jump: slot=$&slot time=$&t_sample vin=$&m_vin res=$&res dh=$&m_dh dl=$&m_dl cm=$&cm"
  end
  let previous = m_vin
  let slot = slot + 1
end
.endc
.end
