* Enables of stage_core from the kit's tie cells, for benches without the sequencer

.subckt core_controls BIAS_EN AMP_EN CM_PRESET RST_N VDD VSS
Xbias BIAS_EN VDD VSS sg13g2_tiehi
Xamp AMP_EN VDD VSS sg13g2_tiehi
Xpreset CM_PRESET VDD VSS sg13g2_tielo
Xreset RST_N VDD VSS sg13g2_tiehi
.ends core_controls
