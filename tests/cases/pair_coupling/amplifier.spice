* two-net amplifier with a floating gate behind its capacitor
.subckt amp IN OUT EN VDD VSS
XM1 OUT GN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XC1 IN GN cap_cmim w=7u l=7u
XM2 enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends amp
