* Enables of stage_core from the kit's tie cells, for benches without the sequencer

.subckt core_controls BIAS_EN AMP_EN CM_PRESET RST_N VDD VSS
Xbias BIAS_EN VDD VSS sg13g2_tiehi
Xamp AMP_EN VDD VSS sg13g2_tiehi
* CMFB integrator preset to VCM in the first phi1, as the sequencer leaves it before READY
Vpreset PRESET_SOURCE VSS pwl(0 {vdd} 20n {vdd} 20.1n 0)
Xpreset CM_PRESET PRESET_SOURCE VDD VSS sg13g2_buf_1
Xreset RST_N VDD VSS sg13g2_tiehi
.ends core_controls
