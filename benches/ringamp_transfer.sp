Ringamp pair: closed-loop static transfer over 17 held residues, each amplified ten times longer than normal
.include circuits/ringamp_bias.spice
.include circuits/bootstrap_switch.spice
.include circuits/vcm_switch.spice
.include circuits/clock_gen.spice
.include circuits/dac_logic.spice
.include circuits/strongarm.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice

* residue levels
* Level k is a differential residue of -0.8 V + k 0.1 V, so each output moves 50 mV a level
* over VCM +/- 0.4 V. D = +1 up to the middle level and -1 above it keeps the inputs within
* VCM +/- 0.2 V.
.param t0=200n
.param period=275n
.func residue(k) {-0.8 + 0.1 * k}
.func decision(k) {k <= 8 ? 1 : -1}
.func side(k) {(residue(k) + decision(k) * (vrefp - vrefn)) / 4}
.func change(k) {t0 + k * period - 100n}

* supply ramp, since the run starts from zero (see the options below)
Vdd VDD 0 pwl(0 0 20n {vdd})
Vdd_next VDD_NEXT 0 pwl(0 0 20n {vdd})
Xrefs VREFP VREFN VCM 0 references
Xtie_hi ENABLE VDD 0 sg13g2_tiehi
Xtie_lo SLEEP VDD 0 sg13g2_tielo

* clock: four normal periods while the bias starts, then 17 periods of 25 ns phi1 and 250 ns phi2
Vclk_a CLK_A 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n 4)
Vclk_b CLK_SOURCE CLK_A pulse(0 {vdd} {t0} 100p 100p 24.9n {period} 18)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Xclocks CLK ENABLE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD 0
+ clock_gen

* decisions from the bench, changed with the input before level 9
Vqh QH_SOURCE 0 pwl(0 {vdd} {change(9)} {vdd} {change(9)+1n} 0)
Vqbl QBL_SOURCE 0 pwl(0 0 {change(9)} 0 {change(9)+1n} {vdd})
Xqh QH_SOURCE QH 0 rsil w=2u l=13u
Xqbl QBL_SOURCE QBL 0 rsil w=2u l=13u
Xdac_logic QH QBL PHI2D ENABLE DH DL REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN VDD 0
+ dac_logic

* inputs, each level set 100 ns before its phi1
Vinp INP_SOURCE 0 pwl(0 {vcm+side(0)}
+ {change(1)} {vcm+side(0)} {change(1)+1n} {vcm+side(1)}
+ {change(2)} {vcm+side(1)} {change(2)+1n} {vcm+side(2)}
+ {change(3)} {vcm+side(2)} {change(3)+1n} {vcm+side(3)}
+ {change(4)} {vcm+side(3)} {change(4)+1n} {vcm+side(4)}
+ {change(5)} {vcm+side(4)} {change(5)+1n} {vcm+side(5)}
+ {change(6)} {vcm+side(5)} {change(6)+1n} {vcm+side(6)}
+ {change(7)} {vcm+side(6)} {change(7)+1n} {vcm+side(7)}
+ {change(8)} {vcm+side(7)} {change(8)+1n} {vcm+side(8)}
+ {change(9)} {vcm+side(8)} {change(9)+1n} {vcm+side(9)}
+ {change(10)} {vcm+side(9)} {change(10)+1n} {vcm+side(10)}
+ {change(11)} {vcm+side(10)} {change(11)+1n} {vcm+side(11)}
+ {change(12)} {vcm+side(11)} {change(12)+1n} {vcm+side(12)}
+ {change(13)} {vcm+side(12)} {change(13)+1n} {vcm+side(13)}
+ {change(14)} {vcm+side(13)} {change(14)+1n} {vcm+side(14)}
+ {change(15)} {vcm+side(14)} {change(15)+1n} {vcm+side(15)}
+ {change(16)} {vcm+side(15)} {change(16)+1n} {vcm+side(16)})
Vinn INN_SOURCE 0 pwl(0 {vcm-side(0)}
+ {change(1)} {vcm-side(0)} {change(1)+1n} {vcm-side(1)}
+ {change(2)} {vcm-side(1)} {change(2)+1n} {vcm-side(2)}
+ {change(3)} {vcm-side(2)} {change(3)+1n} {vcm-side(3)}
+ {change(4)} {vcm-side(3)} {change(4)+1n} {vcm-side(4)}
+ {change(5)} {vcm-side(4)} {change(5)+1n} {vcm-side(5)}
+ {change(6)} {vcm-side(5)} {change(6)+1n} {vcm-side(6)}
+ {change(7)} {vcm-side(6)} {change(7)+1n} {vcm-side(7)}
+ {change(8)} {vcm-side(7)} {change(8)+1n} {vcm-side(8)}
+ {change(9)} {vcm-side(8)} {change(9)+1n} {vcm-side(9)}
+ {change(10)} {vcm-side(9)} {change(10)+1n} {vcm-side(10)}
+ {change(11)} {vcm-side(10)} {change(11)+1n} {vcm-side(11)}
+ {change(12)} {vcm-side(11)} {change(12)+1n} {vcm-side(12)}
+ {change(13)} {vcm-side(12)} {change(13)+1n} {vcm-side(13)}
+ {change(14)} {vcm-side(13)} {change(14)+1n} {vcm-side(14)}
+ {change(15)} {vcm-side(14)} {change(15)+1n} {vcm-side(15)}
+ {change(16)} {vcm-side(15)} {change(16)+1n} {vcm-side(16)})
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

.save v(VOUTP) v(VOUTN) v(SUM_P) v(SUM_N) v(VCM)

* At 67 dB a 50 mV output step moves the summing node by 22 uV, so the solution must be far
* tighter than by default. No operating point converges that tightly at slow, so the run
* starts from zero (uic) with the supply ramping up.
.option reltol=1e-5 vntol=1e-8

.control
tran 1n 4880n uic
let level = 0
while level < 17
  let t_zero = 200e-9 + level * 275e-9 + 20e-9
  let t_end = 200e-9 + (level + 1) * 275e-9 - 1e-9
  let outp = 1e30
  let outn = 1e30
  let sump = 1e30
  let sumn = 1e30
  let zerop = 1e30
  let zeron = 1e30
  let vcmv = 1e30
  meas tran zerop find v(SUM_P) at=$&t_zero
  meas tran zeron find v(SUM_N) at=$&t_zero
  meas tran sump find v(SUM_P) at=$&t_end
  meas tran sumn find v(SUM_N) at=$&t_end
  meas tran outp find v(VOUTP) at=$&t_end
  meas tran outn find v(VOUTN) at=$&t_end
  meas tran vcmv find v(VCM) at=$&t_end
  echo "level: k=$&level vcm=$&vcmv outp=$&outp outn=$&outn sump=$&sump sumn=$&sumn zerop=$&zerop zeron=$&zeron"
  let level = level + 1
end
.endc
.end
