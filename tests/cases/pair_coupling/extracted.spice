* pair, extracted
.subckt pair INP INN OUTP OUTN EN VDD VSS
X0 OUTP xampp_gn VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 OUTN xampn_gn VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 INP xampp_gn cap_cmim l=7u w=7u
X3 INN xampn_gn cap_cmim l=7u w=7u
Cw0 xampp_gn VSS 10e-15
Cw1 xampn_gn VSS 10.5e-15
Cw2 xampp_gn xampn_enb 1.3e-15
Cw3 xampn_gn xampp_enb 0.2e-15
Cw4 INP EN 0.4e-15
Cw5 INN EN 0.4e-15
Cw6 INP xampp_gn 0.3e-15
Cw7 INN xampn_gn 0.1e-15
Cw8 xampp_gn VSS 0.5e-15
.ends pair
