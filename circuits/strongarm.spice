* StrongARM comparator with a switched-capacitor threshold of Vref/4

.subckt strongarm INP INN VREFP VREFN VCM PHI1E PHI1 STROBE RST Q QB VDD VSS

* The input is sampled on the bottom plates of C1 (two unit capacitors a side) while the
* gate nodes are held at VDD. PHI1 opens the gate switches, which fixes the charge; the
* bottom plates are then released and pulled to VSS while C2 on GP steps from VCM to VREFN.
* That leaves GP - GN = a (vin - (VCM - VREFN) C2/C1), a threshold of Vref/4 set by the
* capacitor ratio alone, with the gates near VDD - a VCM. Only C1 and its switches load the
* input, and both return switches have full drive at every corner. The swapped references
* of the -Vref/4 instance reach the step through VREFN, so VREFP and PHI1E are unconnected.

* local phases from PHI1
* Tracking waits for the return switches to be off and they wait for tracking to be off, so
* an input is never pulled to VSS. The gate switches open first, on F1B.
Xf1p F1B PHI1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; drives both gate switches
Xf1n F1B PHI1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
Xf2p F2 F1B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xf2n F2 F1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xtkp1 TRKB F2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; nand of F2 and RETD
Xtkp2 TRKB RETD VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
Xtkn1 TRKB F2 TKX VSS sg13_lv_nmos w=3u l=0.13u ng=1
Xtkn2 TKX RETD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
Xtrp TRK TRKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
Xtrn TRK TRKB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xtdp TRKD TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xtdn TRKD TRK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xrtp1 RETB F1B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; nand of F1B and TRKD
Xrtp2 RETB TRKD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xrtn1 RETB F1B RTX VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xrtn2 RTX TRKD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xrep RET RETB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
Xren RET RETB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xrtdp RETD RET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xrtdn RETD RET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xrdyp READY RETD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xrdyn READY RETD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate switches to VDD
Xgpp GP F1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
Xgnp GN F1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* input switches to the bottom plates
* GP rises with INP - INN, so it samples INN on its own bottom plate. The channel of the
* switch loads the input as much as its junctions, so the NMOS carries mid-rail alone
* (0.3 um has the least resistance per gate area there at slow) and a short PMOS covers
* the top of the range.
Xsnn INN TRK SN VSS sg13_lv_nmos w=1.2u l=0.3u ng=1 ; scaled with C1 for the same RC
Xsnp INN TRKB SN VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
Xspn INP TRK SP VSS sg13_lv_nmos w=1.2u l=0.3u ng=1
Xspp INP TRKB SP VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* sampling capacitors, top plate on the input side
Xc1pa SN GP cap_cmim w=3u l=3u ; C1 = two 14 fF units, exact 2:1 with C2
Xc1pb SN GP cap_cmim w=3u l=3u
Xc1na SP GN cap_cmim w=3u l=3u
Xc1nb SP GN cap_cmim w=3u l=3u

* bottom plates to VSS after sampling
Xretn SN RET VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; scaled with C1
Xretp SP RET VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* threshold step on GP, C2 from VCM to VREFN
Xc2p BP GP cap_cmim w=3u l=3u ; one unit, mismatch about 0.3 % at 3 x 3 um
Xbcn BP TRK VCM VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ; only needs the tracking phase
Xbrn BP RET VREFN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; step settles within about 0.1 ns
Xbrp BP RETB VREFN VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; VREFP for the -Vref/4 instance

* matching C2 on GN, held at VREFN through copies of the step switches
* The tail's turn-on pulls both gates down through the input pair. Unless
* both C2 bottom plates see the same switch impedance, the gates part by a few millivolts
* while the latch decides, a dynamic offset of 5 to 10 mV at the input.
Xc2n BN GN cap_cmim w=3u l=3u
Xbnn BN VDD VREFN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
Xbnp BN VSS VREFN VDD sg13_lv_pmos w=3u l=0.13u ng=1

* estimated wiring
* Each gate node is about 60 fF in all, so a few fF of wire moves the gain and is kept here.
Xwgp GP VSS cparasitic c=2f
Xwgn GN VSS cparasitic c=2f
Xwsn SN VSS cparasitic c=1f
Xwsp SP VSS cparasitic c=1f

* gate nodes to ground in reset
Xrgp GP RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small, it only has to clear a floating node
Xrgn GN RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* strobe, held off by RST and until the threshold step is in
Xsp1 STB STROBE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xsp2 STB READY VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xsn1 STB STROBE STBX VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xsn2 STBX READY VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xgp1 GOX STB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; series pair drives the tail and four reset gates
Xgp2 GO RST GOX VDD sg13_lv_pmos w=6u l=0.13u ng=2
Xgn1 GO STB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xgn2 GO RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* tail and input pair
Xtail TAIL GO VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; full VDD on the gate, short channel
Xinp DP GP TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; long channel, lower threshold at VDD/2
Xinn DN GN TAIL VSS sg13_lv_nmos w=4u l=0.5u ng=2

* cross-coupled latch
Xlnp LP LN DP VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; regeneration speed at slow
Xlnn LN LP DN VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xlpp LP LN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xlpn LN LP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* reset to VDD while GO is low
Xrlp LP GO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; resets within the 25 ns of phi1 with little load
Xrln LN GO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xrdp DP GO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xrdn DN GO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* outputs
* The inverters trip low, so a latch still near its metastable level reads as 0 on both sides.
Xoqp Q LP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up for a low trip point
Xoqn Q LP VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
Xobp QB LN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
Xobn QB LN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

.ends strongarm
