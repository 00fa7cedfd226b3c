* Ringamp pair in the stage's flip-around, with its bias generator and the next-stage load

.subckt pair_flip_around VINP VINN VOUTP VOUTN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E
+ REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN SLEEP VDD VDD_NEXT VSS

* bias
Xbias PD VBN VBP VB1N VB1P VDD VSS ringamp_bias
Xpd PD VDD VSS sg13g2_tielo

* flip-around network, P side, as in stage_core
Xsample_p VINP CS_P CF_P PHI1 PHI1B VDD VSS bootstrap_switch
Xcs_p SUM_P CS_P cap_cmim w=16.33u l=16.33u
Xcf_p SUM_P CF_P cap_cmim w=16.33u l=16.33u
Xreset_p SUM_P PHI1E VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xos_p SUM_P AMP_IN_P cap_cmim w=18.26u l=18.26u
Xinj_p SUM_P VCM cap_cmim w=10u l=10u
Xflip_pn CF_P PHI2 VOUTP VSS sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_pp CF_P PHI2B VOUTP VDD sg13_lv_pmos w=16u l=0.3u ng=4
Xdac_pp CS_P REFP_P_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_pn CS_P REFN_P VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_pc VCM CS_P VCM_P VCM_P_B VDD VSS vcm_switch
Xdac_pc_inv VCM_P_B VCM_P VDD VSS sg13g2_inv_1

* N side
Xsample_n VINN CS_N CF_N PHI1 PHI1B VDD VSS bootstrap_switch
Xcs_n SUM_N CS_N cap_cmim w=16.33u l=16.33u
Xcf_n SUM_N CF_N cap_cmim w=16.33u l=16.33u
Xreset_n SUM_N PHI1E VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xos_n SUM_N AMP_IN_N cap_cmim w=18.26u l=18.26u
Xinj_n SUM_N VCM cap_cmim w=10u l=10u
Xflip_nn CF_N PHI2 VOUTN VSS sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_np CF_N PHI2B VOUTN VDD sg13_lv_pmos w=16u l=0.3u ng=4
Xdac_np CS_N REFP_N_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_nn CS_N REFN_N VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_nc VCM CS_N VCM_N VCM_N_B VDD VSS vcm_switch
Xdac_nc_inv VCM_N_B VCM_N VDD VSS sg13g2_inv_1

* the pair
Xpair AMP_IN_P AMP_IN_N VOUTP VOUTN PHI1 AMP_RUN SLEEP VCM VBN VBP VB1N VB1P VDD VSS ringamp_pair

* next stage, CMFB sense capacitors and wires
Xload VOUTP VOUTN PHI2 PHI2B PHI2E PHI1 VREFP VREFN VCM VDD_NEXT VSS next_stage
Xsense_p VOUTP VCM cap_cmim w=7u l=7u
Xsense_n VOUTN VCM cap_cmim w=7u l=7u
Xw_sum_p SUM_P VSS cparasitic c=8f
Xw_sum_n SUM_N VSS cparasitic c=8f
Xw_out_p VOUTP VSS cparasitic c=15f
Xw_out_n VOUTN VSS cparasitic c=15f
Xw_vbn VBN VSS cparasitic c=20f
Xw_vbp VBP VSS cparasitic c=20f
Xw_vb1n VB1N VSS cparasitic c=20f
Xw_vb1p VB1P VSS cparasitic c=20f

.ends pair_flip_around
