* Sampling network with a feedback capacitor one size up, for the model's size reader
.subckt side SUM_P CS_P CF_P AMP_IN_P
Xcs_p SUM_P CS_P cap_cmim w=16.33u l=16.33u
Xcf_p SUM_P CF_P cap_cmim w=17u l=16.33u
Xreset_p SUM_P PHI1E VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends side
