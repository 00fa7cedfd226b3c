* DAC switch from VCM to the Cs bottom plate, gate bootstrapped to VCM + VDD while ON is high

.subckt vcm_switch A B ON ONB VDD VSS

* switch device
Xswitch A GATE B VSS sg13_lv_nmos w=8u l=0.13u ng=2

* boost capacitor
Xboost TOP BOTTOM cap_cmim w=14u l=14u
Xbottom_wire BOTTOM VSS cparasitic c=5f

* charge to VDD while ON is low
Xcharge VDD GATE TOP TOP sg13_lv_pmos w=1u l=0.13u ng=1
Xdischarge BOTTOM HOLD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* bottom plate release, held low until GATE has its charge
Xhold_p1 HOLD ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Xhold_p2 HOLD CLOCK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Xhold_n1 HOLD ON STACK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhold_n2 STACK CLOCK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhold_keep STACK HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* clock-low inverter and its protection device
Xinv_p CLOCK ONB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xinv_n CLOCK ONB BOTTOM VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xclock_load VSS CLOCK VSS VSS sg13_lv_nmos w=2u l=1u ng=1
Xprotect GATE VDD CLOCK VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* top plate to gate while ON is high
Xpass TOP LINK GATE TOP sg13_lv_pmos w=3u l=0.13u ng=1
Xlink_off VDD CLOCK LINK VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlink_start LINK ON BOTTOM VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xlink_hold LINK GATE BOTTOM VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* VCM onto the bottom plate
Xinput A GATE BOTTOM VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends vcm_switch
