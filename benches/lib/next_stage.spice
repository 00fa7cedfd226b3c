* Next-stage load: the input network of a stage scaled by two, sampling in this stage's phi2

.subckt next_stage INP INN PHI1 PHI1B PHI1E STROBE VREFP VREFN VCM VDD VSS

* sampling, Cs = Cf = 200 fF per side (133 um2)
Xsample_p INP CS_P CF_P PHI1 PHI1B VDD VSS bootstrap_switch
Xcs_p SUM_P CS_P cap_cmim w=11.55u l=11.55u
Xcf_p SUM_P CF_P cap_cmim w=11.55u l=11.55u
Xreset_p SUM_P PHI1E VREFN VSS sg13_lv_nmos w=5u l=0.13u ng=1
Xsample_n INN CS_N CF_N PHI1 PHI1B VDD VSS bootstrap_switch
Xcs_n SUM_N CS_N cap_cmim w=11.55u l=11.55u
Xcf_n SUM_N CF_N cap_cmim w=11.55u l=11.55u
Xreset_n SUM_N PHI1E VREFN VSS sg13_lv_nmos w=5u l=0.13u ng=1

* its two comparators, never reset
Xtie RST VDD VSS sg13g2_tielo
Xcmp_high INP INN VREFP VREFN VCM PHI1E PHI1 STROBE RST QH QBH VDD VSS strongarm
Xcmp_low INP INN VREFN VREFP VCM PHI1E PHI1 STROBE RST QL QBL VDD VSS strongarm

* wire from this stage
Xw_in_p INP VSS cparasitic c=20f
Xw_in_n INN VSS cparasitic c=20f

.ends next_stage
