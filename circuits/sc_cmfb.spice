* Switched-capacitor common-mode feedback for the pseudo-differential stage

.subckt sc_cmfb OUTP OUTN INJP INJN VCM VREFP PHI1 PHI1B PHI2 PHI2B PRESET VDD VSS

* sense capacitors
* Each takes VOUT - VCM in phi2 and hands it to the integrator in phi1 with its plates
* turned, so the integrator inverts the output common-mode error.
Xsense_p SENSEP VCM cap_cmim w=7u l=7u
Xsense_n SENSEN VCM cap_cmim w=7u l=7u
Xsense_p_out OUTP SENSEP PHI2 PHI2B VDD VSS cmfb_gate
Xsense_n_out OUTN SENSEN PHI2 PHI2B VDD VSS cmfb_gate
Xsense_p_sum SENSEP VIRTUAL PHI1 PHI1B VDD VSS cmfb_gate
Xsense_n_sum SENSEN VIRTUAL PHI1 PHI1B VDD VSS cmfb_gate

* integrator
Xintegrate VIRTUAL CORRECT cap_cmim w=7u l=7u
Xvirtual_wire VIRTUAL VSS cparasitic c=3f

* injection
* The far plates sit at CORRECT in phi1, while the summing nodes are held, and the references
* move them in phi2, so nothing slews while the next stage samples. One plate of each side
* goes to VCM and one to VREFP, which puts the level of no correction at VCM + 0.16 V, so the
* amplifier can pull CORRECT as low as a high input common mode needs. 180 fF a side moves the
* output by 0.44 x (VCM + 0.16 V - CORRECT).
Xinject_p INJP FAR cap_cmim w=8.45u l=8.45u $ 107 fF
Xinject_n INJN FAR cap_cmim w=8.45u l=8.45u $ 107 fF
Xlift_p INJP LIFT cap_cmim w=7u l=7u $ 73 fF, the smallest MIM
Xlift_n INJN LIFT cap_cmim w=7u l=7u $ 73 fF, the smallest MIM
Xfar_correct CORRECT FAR PHI1 PHI1B VDD VSS cmfb_gate
Xfar_ref VCM FAR PHI2 PHI2B VDD VSS cmfb_gate
Xlift_correct CORRECT LIFT PHI1 PHI1B VDD VSS cmfb_gate
Xlift_ref VREFP LIFT PHI2 PHI2B VDD VSS cmfb_gate
Xfar_wire FAR VSS cparasitic c=5f
Xlift_wire LIFT VSS cparasitic c=5f

* preset to VCM, amplifier off
Xpreset_inv PRESETB PRESET VDD VSS sg13g2_inv_1
Xpreset_out VCM CORRECT PRESET PRESETB VDD VSS cmfb_gate
Xpreset_sum VCM VIRTUAL PRESET PRESETB VDD VSS cmfb_gate

* integrating amplifier, inputs at VCM
* Long input devices keep the threshold low at slow, cold and the offset small, and 4 um
* channels give the gain that holds the common-mode residue under 10 mV. The wide tail lets it
* recharge the far plates within phi1. It runs in triode from PRESETB, so the amplifier draws
* nothing while preset.
Xin_p MIRROR VCM TAIL VSS sg13_lv_nmos w=32u l=4u ng=1
Xin_n CORRECT VIRTUAL TAIL VSS sg13_lv_nmos w=32u l=4u ng=1
Xload_p MIRROR MIRROR VDD VDD sg13_lv_pmos w=32u l=4u ng=1
Xload_n CORRECT MIRROR VDD VDD sg13_lv_pmos w=32u l=4u ng=1
Xtail TAIL PRESETB VSS VSS sg13_lv_nmos w=4u l=4u ng=1

.ends sc_cmfb

* mid-rail transmission gate
* 0.3 um channels keep the threshold low enough to pass VCM at slow, cold, with little
* charge left on the integrator when they open.
.subckt cmfb_gate A B ON ONB VDD VSS
Xn A ON B VSS sg13_lv_nmos w=1u l=0.3u ng=1
Xp A ONB B VDD sg13_lv_pmos w=2u l=0.3u ng=1
.ends cmfb_gate
