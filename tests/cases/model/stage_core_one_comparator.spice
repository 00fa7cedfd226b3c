* Stage core cut down to one comparator, for the model's forced-decision netlist
.subckt stage_core VINP VINN VREFP VREFN VCM CLK BIAS_EN AMP_EN CM_PRESET RST_N VOUTP VOUTN DH DL
+ VDD VSS
Xcmp_high VINP VINN VREFP VREFN VCM PHI1E PHI1 STROBE CMP_RST QH QBH VDD VSS strongarm
.ends stage_core
