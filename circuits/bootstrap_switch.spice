* Bootstrapped sampling switch, one boost circuit for the Cs and Cf bottom plates of one side

.subckt bootstrap_switch IN OUTS OUTF PHI1 PHI1B VDD VSS

* sampling devices
* 30 um each keeps Ron x 0.4 pF under 30 ps at the top of the range at slow, where the body
* effect costs most of the gate drive
Xsample_s IN GATE OUTS VSS sg13_lv_nmos w=30u l=0.13u ng=6
Xsample_f IN GATE OUTF VSS sg13_lv_nmos w=30u l=0.13u ng=6

* boost capacitor, bottom plate on the input side
* 1.6 pF against about 0.2 pF on GATE and TOP keeps the boost above 0.88 VDD
Xboost TOP BOTTOM cap_cmim w=36u l=30u
Xbottom_wire BOTTOM VSS cparasitic c=20f
Xgate_wire GATE VSS cparasitic c=5f

* charge to VDD while PHI1 is low
Xcharge VDD GATE TOP TOP sg13_lv_pmos w=2u l=0.13u ng=1
Xdischarge BOTTOM HOLD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* bottom plate release
* HOLD lets BOTTOM go only once CLOCK is high, after GATE has taken its charge from TOP,
* and grounds it as soon as PHI1 falls, while GATE still follows TOP. A floating BOTTOM
* would be dragged below ground by the charge that GATE takes.
Xhold_p1 HOLD PHI1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xhold_p2 HOLD CLOCK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xhold_n1 HOLD PHI1 STACK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhold_n2 STACK CLOCK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xhold_keep STACK HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* clock-low inverter and its protection device
* PROTECT keeps the inverter below VDD while GATE sits at VIN + VDD. The inverter pulls
* CLOCK to BOTTOM, not to VSS, so GATE - CLOCK never exceeds TOP - BOTTOM. CLOCK floats
* for a moment when PHI1B rises at the top of the range, and the gate load keeps the
* edge from kicking it above VDD.
Xinv_p CLOCK PHI1B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xinv_n CLOCK PHI1B BOTTOM VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xclock_load VSS CLOCK VSS VSS sg13_lv_nmos w=2u l=1u ng=1
Xprotect GATE VDD CLOCK VSS sg13_lv_nmos w=6u l=0.13u ng=2

* top plate to gate while PHI1 is high
Xpass TOP LINK GATE TOP sg13_lv_pmos w=8u l=0.13u ng=2
Xlink_off VDD CLOCK LINK VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Xlink_start LINK PHI1 BOTTOM VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xlink_hold LINK GATE BOTTOM VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* input onto the bottom plate
Xinput IN GATE BOTTOM VSS sg13_lv_nmos w=4u l=0.13u ng=1

.ends bootstrap_switch
