* Decision capture and DAC switch drives for the Cs bottom plates

.subckt dac_logic QH QBL PHI2D RST_N DH DL REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N RUN VDD VSS

* decisions taken at the PHI2D rising edge
* An undecided comparator holds both outputs low, which gives DH = 0 and DL = 1 (D = 0).
* Reset leaves D = 0 as well.
Xhigh DH DHB PHI2D QH RST_N VDD VSS sg13g2_dfrbp_1
Xlow DLB DL PHI2D QBL RST_N VDD VSS sg13g2_dfrbp_1

* drive window
* The window opens a delay cell after PHI2D rises, later than the flops' clock-to-output,
* so a drive never shows the previous decision. It closes with PHI2D.
Xwdly WDLY PHI2D VDD VSS sg13g2_dlygate4sd3_1
Xwgate WINB PHI2D WDLY VDD VSS sg13g2_nand2_1
Xwdrv WIN WINB VDD VSS sg13g2_inv_2
* the ringamps run from the same window, so they never start against a floating Cs
Xrun RUN WINB VDD VSS sg13g2_inv_2

* D = 0 when exactly one of DH and DL is high
Xmid MID DH DL VDD VSS sg13g2_xor2_1

* P side: VREFP for D = +1, VREFN for D = -1
Xpp PPX WIN DH DL VDD VSS sg13g2_and3_1
Xppdrv REFP_P_B PPX VDD VSS sg13g2_inv_4
Xpn REFN_P WIN DHB DLB VDD VSS sg13g2_and3_2
Xpc VCM_P WIN MID VDD VSS sg13g2_and2_2

* N side, the mirror image
Xnp NPX WIN DHB DLB VDD VSS sg13g2_and3_1
Xnpdrv REFP_N_B NPX VDD VSS sg13g2_inv_4
Xnn REFN_N WIN DH DL VDD VSS sg13g2_and3_2
Xnc VCM_N WIN MID VDD VSS sg13g2_and2_2

.ends dac_logic
