* Next stage as built: a copy of the core with 200 fF Cs and Cf on the inverted clock
.include build/next_stage_core.spice

.subckt next_stage_driven INP INN CLK VREFP VREFN VCM VDD VSS

* inverted clock
Xclk_inv CLKN CLK VDD VSS sg13g2_inv_2

* Asleep at the operating point, where its ringamps' coupled gates have a DC path, and running
* from 20 ns, so its first phi1 starts at its first clock rise, 25 ns. Its CMFB integrator is
* held at VCM until then.
Vrun RUN_SOURCE VSS pwl(0 0 20n 0 20.1n {vdd})
Xrun_buf AMP_EN RUN_SOURCE VDD VSS sg13g2_buf_1
Xbias BIAS_EN VDD VSS sg13g2_tiehi
Vpreset PRESET_SOURCE VSS pwl(0 {vdd} 20n {vdd} 20.1n 0)
Xpreset CM_PRESET PRESET_SOURCE VDD VSS sg13g2_buf_1
Xreset RST_N VDD VSS sg13g2_tiehi

Xcore INP INN VREFP VREFN VCM CLKN BIAS_EN AMP_EN CM_PRESET RST_N OUTP OUTN DH DL VDD VSS
+ next_stage_core

* the stage after it, as a capacitor of its Cs + Cf, and its decisions' wiring
Xload_p OUTP VSS cap_cmim w=16.33u l=16.33u
Xload_n OUTN VSS cap_cmim w=16.33u l=16.33u
Xw_dh DH VSS cparasitic c=5f
Xw_dl DL VSS cparasitic c=5f

* wire from the stage before
Xw_in_p INP VSS cparasitic c=20f
Xw_in_n INN VSS cparasitic c=20f

.ends next_stage_driven
