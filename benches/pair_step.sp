Ringamp pair: closed-loop flip-around steps of both signs against a ten times longer amplification
.include circuits/ringamp_bias.spice
.include circuits/bootstrap_switch.spice
.include circuits/vcm_switch.spice
.include circuits/clock_gen.spice
.include circuits/dac_logic.spice
.include circuits/strongarm.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice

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
Vclk_a CLK_A 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n 10)
Vclk_b CLK_B CLK_A pulse(0 {vdd} 725n 100p 100p 24.9n 50n 3)
Vclk_c CLK_SOURCE CLK_B pulse(0 {vdd} 1100n 100p 100p 24.9n 50n 1)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Xclocks CLK ENABLE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD 0
+ clock_gen

* decisions from the bench, changing with the input at 726 ns
Vqh QH_SOURCE 0 pwl(0 {vdd} 725n {vdd} 725.1n 0)
Vqbl QBL_SOURCE 0 pwl(0 0 725n 0 725.1n {vdd})
Xqh QH_SOURCE QH 0 rsil w=2u l=13u
Xqbl QBL_SOURCE QBL 0 rsil w=2u l=13u
Xdac_logic QH QBL PHI2D ENABLE DH DL REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN VDD 0
+ dac_logic

* inputs
Vinp INP_SOURCE 0 pwl(0 {vcm+vin_side} 725n {vcm+vin_side} 726n {vcm-vin_side})
Vinn INN_SOURCE 0 pwl(0 {vcm-vin_side} 725n {vcm-vin_side} 726n {vcm+vin_side})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

* bias
Xbias PD VBN VBP VB1N VB1P VDD 0 ringamp_bias
Xpd PD VDD 0 sg13g2_tielo

* flip-around network, P side, as in stage_core
Xsample_p VINP CS_P CF_P PHI1 PHI1B VDD 0 bootstrap_switch
Xcs_p SUM_P CS_P cap_cmim w=16.33u l=16.33u
Xcf_p SUM_P CF_P cap_cmim w=16.33u l=16.33u
Xreset_p SUM_P PHI1E VREFN 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xos_p SUM_P AMP_IN_P cap_cmim w=18.26u l=18.26u
Xinj_p SUM_P VCM cap_cmim w=10u l=10u
Xflip_pn CF_P PHI2 VOUTP 0 sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_pp CF_P PHI2B VOUTP VDD sg13_lv_pmos w=16u l=0.3u ng=4
Xdac_pp CS_P REFP_P_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_pn CS_P REFN_P VREFN 0 sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_pc VCM CS_P VCM_P VCM_P_B VDD 0 vcm_switch
Xdac_pc_inv VCM_P_B VCM_P VDD 0 sg13g2_inv_1

* N side
Xsample_n VINN CS_N CF_N PHI1 PHI1B VDD 0 bootstrap_switch
Xcs_n SUM_N CS_N cap_cmim w=16.33u l=16.33u
Xcf_n SUM_N CF_N cap_cmim w=16.33u l=16.33u
Xreset_n SUM_N PHI1E VREFN 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xos_n SUM_N AMP_IN_N cap_cmim w=18.26u l=18.26u
Xinj_n SUM_N VCM cap_cmim w=10u l=10u
Xflip_nn CF_N PHI2 VOUTN 0 sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_np CF_N PHI2B VOUTN VDD sg13_lv_pmos w=16u l=0.3u ng=4
Xdac_np CS_N REFP_N_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_nn CS_N REFN_N VREFN 0 sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_nc VCM CS_N VCM_N VCM_N_B VDD 0 vcm_switch
Xdac_nc_inv VCM_N_B VCM_N VDD 0 sg13g2_inv_1

* the pair
Xpair AMP_IN_P AMP_IN_N VOUTP VOUTN PHI1 AMP_RUN SLEEP VCM VBN VBP VB1N VB1P VDD 0 ringamp_pair

* next stage, CMFB sense capacitors and wires
Xload VOUTP VOUTN PHI2 PHI2B PHI2E PHI1 VREFP VREFN VCM VDD_NEXT 0 next_stage
Xsense_p VOUTP VCM cap_cmim w=7u l=7u
Xsense_n VOUTN VCM cap_cmim w=7u l=7u
Xw_sum_p SUM_P 0 cparasitic c=8f
Xw_sum_n SUM_N 0 cparasitic c=8f
Xw_out_p VOUTP 0 cparasitic c=15f
Xw_out_n VOUTN 0 cparasitic c=15f
Xw_vbn VBN 0 cparasitic c=20f
Xw_vbp VBP 0 cparasitic c=20f
Xw_vb1n VB1N 0 cparasitic c=20f
Xw_vb1p VB1P 0 cparasitic c=20f
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VDD) v(PHI2E) v(xload.cs_p) v(xload.sum_p) v(xload.cs_n) v(xload.sum_n)

.control
tran 1n 1105n
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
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
let positive = abs(reads[0] - reads[1]) * 1e3
let negative = abs(reads[2] - reads[3]) * 1e3
let error_mv = positive
if negative > positive
  let error_mv = negative
end
let positive_mv = reads[0] * 1e3
let negative_mv = reads[2] * 1e3
print positive_mv negative_mv
print positive negative
print error_mv
.endc
.end
