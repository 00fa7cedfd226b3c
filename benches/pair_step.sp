Ringamp pair: closed-loop flip-around steps of both signs against a ten times longer amplification
.include circuits/ringamp_bias.spice
.include circuits/bootstrap_switch.spice
.include circuits/vcm_switch.spice
.include circuits/clock_gen.spice
.include circuits/dac_logic.spice
.include circuits/strongarm.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/pair_flip_around.spice

* differential residue of each step; D = +1 for the first half of the run, D = -1 after
.param step=0.4
.param vin_side={(step + vrefp - vrefn) / 4}

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xtie_hi ENABLE VDD 0 sg13g2_tiehi
Xtie_lo SLEEP VDD 0 sg13g2_tielo

* clock: ten periods, a 250 ns phi2, three periods, a 250 ns phi2
* Normal conversions are read at 450 ns and 825 ns, long ones at 725 ns and 1100 ns.
* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk_a CLK_A CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n 10)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Vclk_b CLK_B CLK_A pulse(0 {vdd} 725n 100p 100p 24.9n 50n 3)
Vclk_c CLK_SOURCE CLK_B pulse(0 {vdd} 1100n 100p 100p 24.9n 50n 1)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Xclocks CLK ENABLE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD 0
+ clock_gen

* decisions from the bench, changing with the input 2 ns into the phi1 at 725 ns
Vqh QH_SOURCE 0 pwl(0 {vdd} 727n {vdd} 727.1n 0)
Vqbl QBL_SOURCE 0 pwl(0 0 727n 0 727.1n {vdd})
Xqh QH_SOURCE QH 0 rsil w=2u l=13u
Xqbl QBL_SOURCE QBL 0 rsil w=2u l=13u
Xdac_logic QH QBL PHI2D ENABLE DH DL REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN VDD 0
+ dac_logic

* inputs
Vinp INP_SOURCE 0 pwl(0 {vcm+vin_side} 727n {vcm+vin_side} 728n {vcm-vin_side})
Vinn INN_SOURCE 0 pwl(0 {vcm-vin_side} 727n {vcm-vin_side} 728n {vcm+vin_side})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

* the pair in its flip-around, bias and next-stage load
Xflip VINP VINN VOUTP VOUTN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E
+ REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN SLEEP VDD VDD_NEXT 0 pair_flip_around
Cdh DH 0 5f
Cdl DL 0 5f

* The next stage's comparator gates float behind their capacitors while it amplifies, as at
* t = 0, and at fast the operating point failed without a start there.
.nodeset v(xflip.xload.xcmp_high.gp)={vdd} v(xflip.xload.xcmp_high.gn)={vdd}
+ v(xflip.xload.xcmp_low.gp)={vdd} v(xflip.xload.xcmp_low.gn)={vdd}

.save v(VDD) v(PHI2E) v(xflip.xload.cs_p) v(xflip.xload.sum_p) v(xflip.xload.cs_n) v(xflip.xload.sum_n)

.control
tran 1n 1105n
let held_p = v(xflip.xload.cs_p) - v(xflip.xload.sum_p)
let held_n = v(xflip.xload.cs_n) - v(xflip.xload.sum_n)
let half = v(VDD)[0] / 2
let reads = vector(4)
let edges = vector(4)
let edges[0] = 445e-9
let edges[1] = 720e-9
let edges[2] = 820e-9
let edges[3] = 1095e-9
let index = 0
while index < 4
  let start = edges[index]
  meas tran t_hold when v(PHI2E)=$&half fall=1 from=$&start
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
.endc
.end
