* Ringamp bias generator
.subckt ringamp_bias PD VBN VBP VB1N VB1P VDD VSS

* power-down polarity
XPDINV pdb PD VDD VSS sg13g2_inv_1

* beta multiplier core
XM1 ng ng VSS VSS sg13_lv_nmos w=10u l=1u ng=2 $ wide for weak inversion
XM2 pg2 ng nr VSS sg13_lv_nmos w=40u l=1u ng=8 $ four times M1, sets the current with the resistor
XR1 nr VSS VSS rsil w=0.5u l=425u $ about 6 kohm for 10 uA at typ, which the ringamps need to slew
XM3 pg2 pg2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ long for matching and output resistance
XM4 ng pg2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ same as M3

* power-down clamps
XOFFP pg2 pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ only holds a gate node
XOFFN ng PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ only holds a gate node

* start-up
XSENSE run pg2 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ copy of the core current charges the sense node
XRUNCLR run PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the sense node in power-down
XRUNCAP VSS run VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ holds the sense node low while the supply ramps
XKICKNOR kick run PD VDD VSS sg13g2_nor2_1
XKICK pg2 kick VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ long to limit the kick current

* NMOS and PMOS mirror gates
XB1N VB1N VB1N VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1 $ stage-1 NMOS is 16, stage-2 NMOS 6, the tail 16 of these
XB1NS VB1N pg2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ same as M3, 1:1 copy
XB1P VB1P VB1P VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 $ the head is 16 of these
XB1PS VB1P ng VSS VSS sg13_lv_nmos w=10u l=1u ng=2 $ same as M1, 1:1 copy

* class-AB stacks: an AP copy on a stage-2 load copy
* At balance each stage-2 load carries twice the reference and each AP device four times it,
* so the output stage idles at half the reference at every corner.
XBNHI VBN VBN nbn VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ a quarter of the AP NMOS
XBNLO nbn nbn VSS VSS sg13_lv_nmos w=2u l=0.35u ng=1 $ half the NMOS load
XBNS VBN pg2 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 $ same as M3, 1:1 copy
XBPLO VBP VBP pbp VDD sg13_lv_pmos w=4u l=0.25u ng=1 $ a quarter of the AP PMOS
XBPHI pbp pbp VDD VDD sg13_lv_pmos w=8u l=0.35u ng=2 $ half the PMOS load
XBPS VBP ng VSS VSS sg13_lv_nmos w=10u l=1u ng=2 $ same as M1, 1:1 copy

* decoupling
* The AP devices of both ringamps couple the stage-2 swing into VBN and VBP, which moved them
* by 0.25 V at slow without these.
XCBN VBN VSS cap_cmim w=14u l=14u $ 0.3 pF
XCBP VBP VDD cap_cmim w=14u l=14u $ 0.3 pF
XCB1N VB1N VSS cap_cmim w=14u l=14u $ 0.3 pF, takes the auto-zero charge of four gates
XCB1P VB1P VDD cap_cmim w=14u l=14u $ 0.3 pF

* output clamps in power-down
XB1NOFF VB1N PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ only holds a gate line
XB1POFF VB1P pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ only holds a gate line
XBNOFF VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ only holds a gate line
XBPOFF VBP pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ only holds a gate line

.ends
