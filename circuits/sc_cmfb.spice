* Switched-capacitor common-mode feedback for the pseudo-differential stage

.subckt sc_cmfb OUTP OUTN INJP INJN VCM PHI1 PHI1B PHI2 PHI2B PRESET VDD VSS

* sense capacitors
* Each takes VOUT - VCM at the end of phi2 and hands its charge to the integrator in phi1.
Xsense_p SENSEP SHARED cap_cmim w=7u l=7u
Xsense_n SENSEN SHARED cap_cmim w=7u l=7u
Xsense_p_out OUTP SENSEP PHI2 PHI2B VDD VSS cmfb_gate
Xsense_n_out OUTN SENSEN PHI2 PHI2B VDD VSS cmfb_gate
Xsense_p_ref VCM SENSEP PHI1 PHI1B VDD VSS cmfb_gate
Xsense_n_ref VCM SENSEN PHI1 PHI1B VDD VSS cmfb_gate
Xshared_ref VCM SHARED PHI2 PHI2B VDD VSS cmfb_gate
Xshared_sum SHARED VIRTUAL PHI1 PHI1B VDD VSS cmfb_gate

* integrator, CORRECT held between updates
Xintegrate VIRTUAL CORRECT cap_cmim w=7u l=7u
Xvirtual_wire VIRTUAL VSS cparasitic c=3f

* injection, far plate at VCM while sampling and at CORRECT while amplifying
* 150 fF a side moves the output by 0.37 x (CORRECT - VCM), so the integrator's swing
* of about 0.3 V at slow covers 0.1 V of output common mode.
Xinject_p INJP FAR cap_cmim w=10u l=10u
Xinject_n INJN FAR cap_cmim w=10u l=10u
Xfar_ref VCM FAR PHI1 PHI1B VDD VSS cmfb_gate
Xfar_correct CORRECT FAR PHI2 PHI2B VDD VSS cmfb_gate
Xfar_wire FAR VSS cparasitic c=5f

* preset to VCM, amplifier off
Xpreset_inv PRESETB PRESET VDD VSS sg13g2_inv_1
Xpreset_out VCM CORRECT PRESET PRESETB VDD VSS cmfb_gate
Xpreset_sum VCM VIRTUAL PRESET PRESETB VDD VSS cmfb_gate

* integrating amplifier, inputs at VCM
* Long input devices keep the threshold low at slow, cold and the offset small, and 3 um
* channels give the gain that holds the common-mode residue under 10 mV. The tail
* runs in triode from PRESETB, so the amplifier draws nothing while preset.
Xin_p MIRROR VCM TAIL VSS sg13_lv_nmos w=6u l=3u ng=1
Xin_n CORRECT VIRTUAL TAIL VSS sg13_lv_nmos w=6u l=3u ng=1
Xload_p MIRROR MIRROR VDD VDD sg13_lv_pmos w=12u l=3u ng=1
Xload_n CORRECT MIRROR VDD VDD sg13_lv_pmos w=12u l=3u ng=1
Xtail TAIL PRESETB VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

.ends sc_cmfb

* mid-rail transmission gate
* 0.3 um channels keep the threshold low enough to pass VCM at slow, cold, with little
* charge left on the integrator when they open.
.subckt cmfb_gate A B ON ONB VDD VSS
Xn A ON B VSS sg13_lv_nmos w=1u l=0.3u ng=1
Xp A ONB B VDD sg13_lv_pmos w=2u l=0.3u ng=1
.ends cmfb_gate
