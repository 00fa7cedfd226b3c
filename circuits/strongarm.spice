* StrongARM comparator with a switched-capacitor threshold of Vref/4

.subckt strongarm INP INN VREFP VREFN VCM PHI1E STROBE RST Q QB VDD VSS

* phase copies for the threshold network
* The reference switches close three inverter delays after PHI1E falls, once the gate
* nodes float, so the threshold step is never shared with the input. E7B then marks the
* step as settled and releases the strobe, because at fast STROBE comes before it.
Xe1p E1B PHI1E VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; drives both tracking PMOS
Xe1n E1B PHI1E VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
Xe2p E2 E1B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xe2n E2 E1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xe3p E3B E2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ; fast reference switch turn-on
Xe3n E3B E2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xe4p E4 E3B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
Xe4n E4 E3B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xe5p E5B E4 VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 ; long channel sets the settling wait
Xe5n E5B E4 VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
Xe6p E6 E5B VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
Xe6n E6 E5B VSS VSS sg13_lv_nmos w=0.5u l=0.3u ng=1
Xe7p E7B E6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xe7n E7B E6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* input tracking switches
Xtpn INP PHI1E GP VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; long channel for drive at mid-rail, tau near 0.3 ns
Xtpp INP E1B GP VDD sg13_lv_pmos w=8u l=0.5u ng=2
Xtnn INN PHI1E GN VSS sg13_lv_nmos w=4u l=0.5u ng=2
Xtnp INN E1B GN VDD sg13_lv_pmos w=8u l=0.5u ng=2

* threshold network, P side
* CA and CB hold the input against VCM. After sampling CB moves to VREFN, which steps
* GP down by (VCM - VREFN) CB / (CA + CB + Cgate), an eighth of Vref. CA is trimmed for
* about 45 fF of gate and switch capacitance on GP.
XcaP GP VCM cap_cmim w=10.9u l=10.9u ; sets the ratio to 1/4 with the parasitics
XcbP GP BP cap_cmim w=7u l=7u ; smallest cap_cmim
Xbpcn BP PHI1E VCM VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; mid-rail switch, long channel
Xbpcp BP E1B VCM VDD sg13_lv_pmos w=4u l=0.5u ng=1
Xbprn BP E3B VREFN VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; step settles within about 0.15 ns
Xbprp BP E4 VREFN VDD sg13_lv_pmos w=8u l=0.13u ng=2

* threshold network, N side, stepping up to VREFP
XcaN GN VCM cap_cmim w=10.9u l=10.9u
XcbN GN BN cap_cmim w=7u l=7u
Xbncn BN PHI1E VCM VSS sg13_lv_nmos w=2u l=0.5u ng=1
Xbncp BN E1B VCM VDD sg13_lv_pmos w=4u l=0.5u ng=1
Xbnrn BN E3B VREFP VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xbnrp BN E4 VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2

* gate nodes to ground in reset
Xrgp GP RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small, it only has to clear a floating node
Xrgn GN RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* strobe, held off by RST and until the threshold step is in
Xsp1 STB STROBE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xsp2 STB E7B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xsn1 STB STROBE STBX VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xsn2 STBX E7B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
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
