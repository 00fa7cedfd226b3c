* Ringamp pair, one per side of the MDAC
.include ringamp.spice

.subckt ringamp_pair INP INN OUTP OUTN AZ EN SLEEP VCM VBN VBP VB1N VB1P VDD VSS
XAMPP INP OUTP AZ EN SLEEP VCM VBN VBP VB1N VB1P VDD VSS ringamp
XAMPN INN OUTN AZ EN SLEEP VCM VBN VBP VB1N VB1P VDD VSS ringamp
.ends
