* Bench references with their source impedance (10 ohm of rsil each)

.subckt references VREFP VREFN VCM VSS
Vrefp REFP_SOURCE VSS {vrefp}
Vrefn REFN_SOURCE VSS {vrefn}
Vcm CM_SOURCE VSS {vcm}
Xrefp REFP_SOURCE VREFP VSS rsil w=4u l=4.6u
Xrefn REFN_SOURCE VREFN VSS rsil w=4u l=4.6u
Xcm CM_SOURCE VCM VSS rsil w=4u l=4.6u
.ends references
