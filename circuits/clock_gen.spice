* Non-overlapping phase generator for the residue stage

.subckt clock_gen CLK EN PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD VSS

* enable, taken at the CLK rising edge
* EN low clears the flop at once. EN high starts the phases at the next CLK rise, so the
* first cycle after sleep is a whole phi1 followed by a whole phi2.
Xentie ENHI VDD VSS sg13g2_tiehi
Xenflop ENQ ENQB CLK ENHI EN VDD VSS sg13g2_dfrbp_1
Xclkinv CLKB CLK VDD VSS sg13g2_inv_2

* phi1e and phi1
Xp1egate P1EN CLK ENQ P2GONE VDD VSS sg13g2_nand3_1
Xp1edrv PHI1E P1EN VDD VSS sg13g2_inv_4
Xp1ecomp PHI1EB PHI1E VDD VSS sg13g2_inv_4
Xp1edly P1EDLY PHI1E VDD VSS sg13g2_dlygate4sd2_1
Xp1gate P1N PHI1E P1EDLY VDD VSS sg13g2_nor2_2
Xp1drv PHI1 P1N VDD VSS sg13g2_inv_4
Xp1comp PHI1B PHI1 VDD VSS sg13g2_inv_4

* phi2 may start only once phi1 has been low for a while
Xp1dly P1DLY PHI1 VDD VSS sg13g2_dlygate4sd3_1
Xp1gone P1GONE P1DLY VDD VSS sg13g2_inv_1

* phi2e and phi2
Xp2egate P2EN CLKB ENQ P1GONE VDD VSS sg13g2_nand3_1
Xp2edrv PHI2E P2EN VDD VSS sg13g2_inv_4
Xp2ecomp PHI2EB PHI2E VDD VSS sg13g2_inv_4
Xp2edly P2EDLY PHI2E VDD VSS sg13g2_dlygate4sd3_1
Xp2gate P2N PHI2E P2EDLY VDD VSS sg13g2_nor2_2
Xp2drv PHI2 P2N VDD VSS sg13g2_inv_4
Xp2comp PHI2B PHI2 VDD VSS sg13g2_inv_4

* phi2d, after the slowest comparator decision with 1 mV of overdrive at slow, and low
* again with phi2
Xp2ddly P2DDLY PHI2 VDD VSS sg13g2_dlygate4sd3_1
Xp2dgate P2DN PHI2 P2DDLY VDD VSS sg13g2_nand2_2
Xp2ddrv PHI2D P2DN VDD VSS sg13g2_inv_4
Xp2dcomp PHI2DB PHI2D VDD VSS sg13g2_inv_2

* phi1 may start only once phi2 and phi2d have been low for a while
Xp2off P2OFF PHI2 PHI2D VDD VSS sg13g2_nor2_1
Xp2gone P2GONE1 P2OFF VDD VSS sg13g2_dlygate4sd3_1
Xp2gone2 P2GONE P2GONE1 VDD VSS sg13g2_dlygate4sd1_1 ; 0.5 ns at ff, 1.32 V, -40 C

* strobe, about 0.2 ns after phi1e falls and low from the CLK rise on
Xstgate STN ENQB CLK PHI1E VDD VSS sg13g2_or3_1
Xstdrv STROBE STN VDD VSS sg13g2_inv_4

.ends clock_gen
