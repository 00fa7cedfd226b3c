* Residue stage core: sampling network, MDAC, ringamps, comparators, CMFB, bias and clocks

.subckt stage_core VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL
+ VDD VSS

* enables
Xbias_pd BIAS_PD BIAS_EN VDD VSS sg13g2_inv_1
Xamp_sleep SLEEP AMP_EN VDD VSS sg13g2_inv_1
Xcmp_reset CMP_RST AMP_EN RST_N VDD VSS sg13g2_nand2_1

* phases
Xclocks CLK AMP_EN PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD VSS
+ clock_gen

* bias
Xbias BIAS_PD VBN VBP VB1N VB1P VDD VSS ringamp_bias

* sampling, P side
* Cs = Cf = 400 fF (266.7 um2). Cs carries the DAC, Cf flips around to the output.
Xsample_p VINP CS_P CF_P PHI1 PHI1B VDD VSS bootstrap_switch
Xcs_p SUM_P CS_P cap_cmim w=16.33u l=16.33u
Xcf_p SUM_P CF_P cap_cmim w=16.33u l=16.33u
* summing-node reset to VREFN, where an NMOS has at least 0.8 V of drive; 10 um gives
* 60 ohm against 1.3 pF on the node
Xreset_p SUM_P PHI1E VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2
* 0.5 pF auto-zero capacitor (333 um2), set by its frozen noise
Xos_p SUM_P AMP_IN_P cap_cmim w=18.26u l=18.26u

* sampling, N side
Xsample_n VINN CS_N CF_N PHI1 PHI1B VDD VSS bootstrap_switch
Xcs_n SUM_N CS_N cap_cmim w=16.33u l=16.33u
Xcf_n SUM_N CF_N cap_cmim w=16.33u l=16.33u
Xreset_n SUM_N PHI1E VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xos_n SUM_N AMP_IN_N cap_cmim w=18.26u l=18.26u

* flip-around switches, long channel for drive at mid-rail
Xflip_pn CF_P PHI2 VOUTP VSS sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_pp CF_P PHI2B VOUTP VDD sg13_lv_pmos w=16u l=0.3u ng=4
Xflip_nn CF_N PHI2 VOUTN VSS sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_np CF_N PHI2B VOUTN VDD sg13_lv_pmos w=16u l=0.3u ng=4

* DAC, P side
* The reference switches see at least 0.94 V of drive at slow; 200 ohm settles 400 fF in 80 ps.
Xdac_pp CS_P REFP_P_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_pn CS_P REFN_P VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_pc VCM CS_P VCM_P VCM_P_B VDD VSS vcm_switch
Xdac_pc_inv VCM_P_B VCM_P VDD VSS sg13g2_inv_1

* DAC, N side
Xdac_np CS_N REFP_N_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_nn CS_N REFN_N VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_nc VCM CS_N VCM_N VCM_N_B VDD VSS vcm_switch
Xdac_nc_inv VCM_N_B VCM_N VDD VSS sg13g2_inv_1

* ringamps
Xamps AMP_IN_P AMP_IN_N VOUTP VOUTN PHI1 AMP_RUN SLEEP VCM VBN VBP VB1N VB1P VDD VSS ringamp_pair

* common-mode feedback into the summing nodes
Xcmfb VOUTP VOUTN SUM_P SUM_N VCM PHI1 PHI1B PHI2 PHI2B CM_PRESET VDD VSS sc_cmfb

* comparators at +Vref/4 and -Vref/4 (references swapped)
Xcmp_high VINP VINN VREFP VREFN VCM PHI1E PHI1 STROBE CMP_RST QH QBH VDD VSS strongarm
Xcmp_low VINP VINN VREFN VREFP VCM PHI1E PHI1 STROBE CMP_RST QL QBL VDD VSS strongarm

* decisions and DAC drives
Xdac_logic QH QBL PHI2D RST_N DH DL REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN VDD VSS
+ dac_logic

* estimated wire loads
Xw_sum_p SUM_P VSS cparasitic c=8f
Xw_sum_n SUM_N VSS cparasitic c=8f
Xw_out_p VOUTP VSS cparasitic c=15f
Xw_out_n VOUTN VSS cparasitic c=15f
Xw_cs_p CS_P VSS cparasitic c=10f
Xw_cs_n CS_N VSS cparasitic c=10f
Xw_vbn VBN VSS cparasitic c=20f
Xw_vbp VBP VSS cparasitic c=20f
Xw_vb1n VB1N VSS cparasitic c=20f
Xw_vb1p VB1P VSS cparasitic c=20f
Xw_phi1 PHI1 VSS cparasitic c=30f
Xw_phi1e PHI1E VSS cparasitic c=30f
Xw_phi2 PHI2 VSS cparasitic c=30f
Xw_phi2d PHI2D VSS cparasitic c=30f
Xw_run AMP_RUN VSS cparasitic c=20f
Xw_strobe STROBE VSS cparasitic c=20f

.ends stage_core
