* pair of the two-net amplifier
.subckt pair INP INN OUTP OUTN EN VDD VSS
XAMPP INP OUTP EN VDD VSS amp
XAMPN INN OUTN EN VDD VSS amp
.ends pair
