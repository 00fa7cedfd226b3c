Residue stage core: settling of 0.4 V and 0.8 V residues against a ten times longer amplification
.include circuits/stage_core.spice
.include benches/lib/next_stage_driven.spice
.include benches/lib/references.spice
.include benches/lib/core_controls.spice

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xcontrols BIAS_EN AMP_EN CM_PRESET RST_N VDD 0 core_controls

* Eight conversions of 0 V, then each case twice, once with the normal 25 ns phi2 and once with
* a 250 ns phi2, both after the same previous residue:
*   +0.4 V after 0 (ends 450 and 775 ns), +0.4 V held (825, 1100),
*   -0.4 V after 0 (1200, 1525), -0.4 V held (1575, 1850),
*   +0.8 V after -0.8 V (1950, 2275), +0.8 V held (2325, 2600),
*   -0.8 V after +0.8 V (2650, 2975), -0.8 V held (3025, 3300).
* Inputs of +/-0.6 V give D = +/-1 and residues of +/-0.4 V, inputs of +/-0.8 V residues of
* +/-0.8 V. The clock is high at t = 0, so the operating point is solved in phi1, where the
* ringamps' coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 50n 0 50.1n {vdd}
+ 75n {vdd} 75.1n 0 100n 0 100.1n {vdd} 125n {vdd} 125.1n 0 150n 0 150.1n {vdd}
+ 175n {vdd} 175.1n 0 200n 0 200.1n {vdd} 225n {vdd} 225.1n 0 250n 0 250.1n {vdd}
+ 275n {vdd} 275.1n 0 300n 0 300.1n {vdd} 325n {vdd} 325.1n 0 350n 0 350.1n {vdd}
+ 375n {vdd} 375.1n 0 400n 0 400.1n {vdd} 425n {vdd} 425.1n 0 450n 0 450.1n {vdd}
+ 475n {vdd} 475.1n 0 500n 0 500.1n {vdd} 525n {vdd} 525.1n 0 775n 0 775.1n {vdd}
+ 800n {vdd} 800.1n 0 825n 0 825.1n {vdd} 850n {vdd} 850.1n 0 1100n 0 1100.1n {vdd}
+ 1125n {vdd} 1125.1n 0 1150n 0 1150.1n {vdd} 1175n {vdd} 1175.1n 0 1200n 0 1200.1n {vdd}
+ 1225n {vdd} 1225.1n 0 1250n 0 1250.1n {vdd} 1275n {vdd} 1275.1n 0 1525n 0 1525.1n {vdd}
+ 1550n {vdd} 1550.1n 0 1575n 0 1575.1n {vdd} 1600n {vdd} 1600.1n 0 1850n 0 1850.1n {vdd}
+ 1875n {vdd} 1875.1n 0 1900n 0 1900.1n {vdd} 1925n {vdd} 1925.1n 0 1950n 0 1950.1n {vdd}
+ 1975n {vdd} 1975.1n 0 2000n 0 2000.1n {vdd} 2025n {vdd} 2025.1n 0 2275n 0 2275.1n {vdd}
+ 2300n {vdd} 2300.1n 0 2325n 0 2325.1n {vdd} 2350n {vdd} 2350.1n 0 2600n 0 2600.1n {vdd}
+ 2625n {vdd} 2625.1n 0 2650n 0 2650.1n {vdd} 2675n {vdd} 2675.1n 0 2700n 0 2700.1n {vdd}
+ 2725n {vdd} 2725.1n 0 2975n 0 2975.1n {vdd} 3000n {vdd} 3000.1n 0 3025n 0 3025.1n {vdd}
+ 3050n {vdd} 3050.1n 0 3300n 0 3300.1n {vdd})
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u

* Each input changes 2 ns into phi1, so its edge feeds no charge through the open sampling
* switches while the long amplification before it is read.
Vlevel LEVEL 0 pwl(0 0 402n 0 403n 0.6 452n 0.6 453n 0 502n 0 503n 0.6 1102n 0.6 1103n 0
+ 1152n 0 1153n -0.6 1202n -0.6 1203n 0 1252n 0 1253n -0.6 1852n -0.6 1853n -0.8
+ 1902n -0.8 1903n 0.8 1952n 0.8 1953n -0.8 2002n -0.8 2003n 0.8 2602n 0.8 2603n -0.8
+ 2652n -0.8 2653n 0.8 2702n 0.8 2703n -0.8)
Binp INP_SOURCE 0 V = {vcm} + v(LEVEL) / 2
Binn INN_SOURCE 0 V = {vcm} - v(LEVEL) / 2
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD 0
+ stage_core
Xnext VOUTP VOUTN CLK VREFP VREFN VCM VDD_NEXT 0 next_stage_driven
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(xnext.xcore.phi1e) v(xnext.xcore.cs_p) v(xnext.xcore.sum_p) v(xnext.xcore.cs_n)
+ v(xnext.xcore.sum_n) v(VOUTP) v(VOUTN)

.control
tran 1n 3305n
let held_p = v(xnext.xcore.cs_p) - v(xnext.xcore.sum_p)
let held_n = v(xnext.xcore.cs_n) - v(xnext.xcore.sum_n)
let half = v(VDD)[0] / 2
* conversion ends, each normal one followed by its long one
compose ends values 450e-9 775e-9 825e-9 1100e-9 1200e-9 1525e-9 1575e-9 1850e-9 1950e-9 2275e-9
+ 2325e-9 2600e-9 2650e-9 2975e-9 3025e-9 3300e-9
let reads = vector(16)
let index = 0
while index < 16
  let start = ends[index] - 5e-9
  meas tran t_hold when v(xnext.xcore.phi1e)=$&half fall=1 from=$&start
  let t_read = t_hold + 0.15e-9
  meas tran m_side_p find held_p at=$&t_read
  meas tran m_side_n find held_n at=$&t_read
  let reads[index] = m_side_p - m_side_n
  let index = index + 1
end
let normal = reads[0]
let long = reads[1]
echo "settle: sign=1 previous=0 normal=$&normal long=$&long"
let normal = reads[2]
let long = reads[3]
echo "settle: sign=1 previous=0.4 normal=$&normal long=$&long"
let normal = reads[4]
let long = reads[5]
echo "settle: sign=-1 previous=0 normal=$&normal long=$&long"
let normal = reads[6]
let long = reads[7]
echo "settle: sign=-1 previous=-0.4 normal=$&normal long=$&long"
let normal = reads[8]
let long = reads[9]
echo "settle_full: sign=1 previous=-0.8 normal=$&normal long=$&long"
let normal = reads[10]
let long = reads[11]
echo "settle_full: sign=1 previous=0.8 normal=$&normal long=$&long"
let normal = reads[12]
let long = reads[13]
echo "settle_full: sign=-1 previous=0.8 normal=$&normal long=$&long"
let normal = reads[14]
let long = reads[15]
echo "settle_full: sign=-1 previous=-0.8 normal=$&normal long=$&long"

* output waveform for the datasheet
let vout_diff = v(VOUTP) - v(VOUTN)
wrdata settling_wave.txt vout_diff v(xnext.xcore.phi1e)
.endc
.end
