* Residue stage: core and wake-up sequencer

.subckt residue_stage VINP VINN VREFP VREFN VCM CLK SLEEP RST_N VOUTP VOUTN DH DL READY VDD VSS
Xcore VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL VDD VSS
+ stage_core
Xsequencer CLK RST_N SLEEP BIAS_EN AMP_EN CM_PRESET READY VDD VSS wake_sequencer
.ends residue_stage
