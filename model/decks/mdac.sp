Model fit: the MDAC with its ringamp pair, CMFB and next stage, decisions set by the bench
.include benches/lib/next_stage.spice
.include benches/lib/references.spice

* Capacitor sizes (cs_p_w ... os_n_l) are the stage's own, which the model's runner reads
* from circuits/stage_core.spice. Switch sizes follow that file too.

* fit levels: differential input and forced decision, four residues in each segment
* Level k is set 1 ns into the phi1 that starts at 300 + 50 k ns, after six clocks of start-up.
.param lv0=-0.30 lv1=-0.10 lv2=0.10 lv3=0.30 lv4=0.05 lv5=0.25 lv6=0.45 lv7=0.65
+ lv8=-0.65 lv9=-0.45 lv10=-0.25 lv11=-0.05
.param d0=0 d1=0 d2=0 d3=0 d4=1 d5=1 d6=1 d7=1 d8=-1 d9=-1 d10=-1 d11=-1
.func at(k) {301n + k * 50n}

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references
Xenable ENABLE VDD 0 sg13g2_tiehi
Xpreset CM_PRESET VDD 0 sg13g2_tielo
Xsleep SLEEP VDD 0 sg13g2_tielo
Xcmp_rst CMP_RST VDD 0 sg13g2_tielo

Vclk CLK_SOURCE 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Xclocks CLK ENABLE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD 0
+ clock_gen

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
Xdecide QH QBL PHI2D ENABLE DH DL REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN VDD 0
+ dac_logic

Xbias BIAS_PD VBN VBP VB1N VB1P VDD 0 ringamp_bias
Xbias_pd BIAS_PD ENABLE VDD 0 sg13g2_inv_1

* P side
Xsample_p VINP CS_P CF_P PHI1 PHI1B VDD 0 bootstrap_switch
Xcs_p SUM_P CS_P cap_cmim w={cs_p_w} l={cs_p_l}
Xcf_p SUM_P CF_P cap_cmim w={cf_p_w} l={cf_p_l}
Xreset_p SUM_P PHI1E VREFN 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xos_p SUM_P AMP_IN_P cap_cmim w={os_p_w} l={os_p_l}
Xflip_pn CF_P PHI2 VOUTP 0 sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_pp CF_P PHI2B VOUTP VDD sg13_lv_pmos w=16u l=0.3u ng=4
Xdac_pp CS_P REFP_P_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_pn CS_P REFN_P VREFN 0 sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_pc VCM CS_P VCM_P VCM_P_B VDD 0 vcm_switch
Xdac_pc_inv VCM_P_B VCM_P VDD 0 sg13g2_inv_1

* N side
Xsample_n VINN CS_N CF_N PHI1 PHI1B VDD 0 bootstrap_switch
Xcs_n SUM_N CS_N cap_cmim w={cs_n_w} l={cs_n_l}
Xcf_n SUM_N CF_N cap_cmim w={cf_n_w} l={cf_n_l}
Xreset_n SUM_N PHI1E VREFN 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xos_n SUM_N AMP_IN_N cap_cmim w={os_n_w} l={os_n_l}
Xflip_nn CF_N PHI2 VOUTN 0 sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_np CF_N PHI2B VOUTN VDD sg13_lv_pmos w=16u l=0.3u ng=4
Xdac_np CS_N REFP_N_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_nn CS_N REFN_N VREFN 0 sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_nc VCM CS_N VCM_N VCM_N_B VDD 0 vcm_switch
Xdac_nc_inv VCM_N_B VCM_N VDD 0 sg13g2_inv_1

Xamps AMP_IN_P AMP_IN_N VOUTP VOUTN PHI1 AMP_RUN SLEEP VCM VBN VBP VB1N VB1P VDD 0 ringamp_pair
Xcmfb VOUTP VOUTN SUM_P SUM_N VCM PHI1 PHI1B PHI2 PHI2B CM_PRESET VDD 0 sc_cmfb

* the comparators' tracking inputs, which the stage's own comparators put on VINP and VINN
Xcmp_high VINP VINN VREFP VREFN VCM PHI1E PHI1 STROBE CMP_RST QXH QXBH VDD 0 strongarm
Xcmp_low VINP VINN VREFN VREFP VCM PHI1E PHI1 STROBE CMP_RST QXL QXBL VDD 0 strongarm

Xload VOUTP VOUTN PHI2 PHI2B PHI2E PHI1 VREFP VREFN VCM VDD_NEXT 0 next_stage

* estimated wire loads, as in the stage
Xw_sum_p SUM_P 0 cparasitic c=8f
Xw_sum_n SUM_N 0 cparasitic c=8f
Xw_out_p VOUTP 0 cparasitic c=15f
Xw_out_n VOUTN 0 cparasitic c=15f
Xw_cs_p CS_P 0 cparasitic c=10f
Xw_cs_n CS_N 0 cparasitic c=10f
Xw_vbn VBN 0 cparasitic c=20f
Xw_vbp VBP 0 cparasitic c=20f
Xw_vb1n VB1N 0 cparasitic c=20f
Xw_vb1p VB1P 0 cparasitic c=20f
Xw_phi1 PHI1 0 cparasitic c=30f
Xw_phi1e PHI1E 0 cparasitic c=30f
Xw_phi2 PHI2 0 cparasitic c=30f
Xw_phi2d PHI2D 0 cparasitic c=30f
Xw_run AMP_RUN 0 cparasitic c=20f
Xw_strobe STROBE 0 cparasitic c=20f

.save v(VDD) v(VREFP) v(VREFN) v(VCM) v(VINP) v(VINN) v(DH) v(DL) v(PHI1E) v(PHI2E)
+ v(xload.cs_p) v(xload.sum_p) v(xload.cs_n) v(xload.sum_n)

.control
tran 1n 905n
let held_p = v(xload.cs_p) - v(xload.sum_p)
let held_n = v(xload.cs_n) - v(xload.sum_n)
let half = v(VDD)[0] / 2
let level = 0
while level < 12
  let start = (300 + 50 * level + 5) * 1e-9
  meas tran t_sample when v(PHI1E)=$&half fall=1 from=$&start
  let start = t_sample + 5e-9
  meas tran t_hold when v(PHI2E)=$&half fall=1 from=$&start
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
