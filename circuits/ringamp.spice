* Ring amplifier with bias-enhanced stage 1, AP-CMOS dead zone and bounded output current

.subckt ringamp IN OUT AZ EN SLEEP VCM VBN VBP VB1N VB1P VDD VSS

* local phase complements, drawn with the pair
XAZBP azb AZ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XAZBN azb AZ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XENBP enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENBN enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSLBP sleepb SLEEP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XSLBN sleepb SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIDP1 idlex EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ idle = EN nor SLEEP
XIDP2 idle SLEEP idlex VDD sg13_lv_pmos w=2u l=0.13u ng=1
XIDN1 idle EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIDN2 idle SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIDBP idleb idle VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIDBN idleb idle VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* stage 1, bias-enhanced inverter
* In AZ the NMOS gate is charged to VB1N behind its own capacitor and the PMOS closes the
* loop as a diode, so both carry 16 times the reference current at every corner.
XI1P V1 IN VDD VDD sg13_lv_pmos w=32u l=0.25u ng=8 $ 0.25 um is the strongest PMOS at slow
XI1N V1 GN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=4 $ 16x the VB1N diode
XC1N IN GN cap_cmim w=10u l=10u $ 150 fF, about 0.7 of the input reaches GN
XG1NN GN AZ VB1N VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ recharges GN within phi1 at slow
XG1NP GN azb VB1N VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ recharges GN within phi1 at slow

* stage 2 with AP-CMOS dead zone
XI2P CP V1 VDD VDD sg13_lv_pmos w=12u l=0.25u ng=3 $ 3/8 of the stage-1 PMOS, 6x the reference
XI2N CN G2N VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2 $ 6x the VB1N diode
XC2N V1 G2N cap_cmim w=8u l=8u $ 96 fF, keeps about 0.7 of V1 at G2N
XG2NN G2N AZ VB1N VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ recharges G2N within phi1 at slow
XG2NP G2N azb VB1N VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ recharges G2N within phi1 at slow
XAPN CP VBN CN VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ 4x its copy in the VBN stack
XAPP CN VBP CP VDD sg13_lv_pmos w=16u l=0.25u ng=4 $ 4x its copy in the VBP stack
* The stage-2 loads clamp CP and CN one gate-source voltage from their rails, keep both poles
* fast, and make the output stage their mirror.
XLDP CP CP VDD VDD sg13_lv_pmos w=16u l=0.35u ng=4 $ 4x the output PMOS
XLDN CN CN VSS VSS sg13_lv_nmos w=4u l=0.35u ng=1 $ 4x the output NMOS

* stage 3, slewing current bounded by the head and tail
XHD hd VB1P VDD VDD sg13_lv_pmos w=32u l=0.25u ng=4 $ 16x the VB1P diode
XENHD hs enb hd VDD sg13_lv_pmos w=16u l=0.13u ng=4 $ opens the head outside EN
XO3P OUT CP hs VDD sg13_lv_pmos w=4u l=0.35u ng=1 $ a quarter of its load, half the VBP stack's copy
XO3N OUT CN ts VSS sg13_lv_nmos w=1u l=0.35u ng=1 $ a quarter of its load, half the VBN stack's copy
XENTL ts EN tl VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ opens the tail outside EN
XTL tl VB1N VSS VSS sg13_lv_nmos w=16u l=0.25u ng=4 $ 16x the VB1N diode

* dead-zone degeneration, enabled in EN only
XDZN CP OUT dzn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum device, pulls CP as OUT rises
XDZNSW dzn EN VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 $ series switch and current limit
XDZP CN OUT dzp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum device, pulls CN as OUT falls
XDZPSW dzp enb VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 $ series switch and current limit

* auto-zero in AZ, output held at VCM until EN
* The auto-zero and gate-node switches have about 0.1 V of overdrive at slow, -40 C, so they are
* wide enough to settle IN, GN and G2N within phi1 there.
XAZN IN AZ V1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ settles IN within phi1 at slow; 0.5 um long for drive at VDD/2
XAZP IN azb V1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ settles IN within phi1 at slow; 0.5 um long for drive at VDD/2
XRSTN OUT idle VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ charges the load within PHI1 at slow
XRSTP OUT idleb VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ charges the load within PHI1 at slow

* sleep state
* IN, GN and G2N float behind their capacitors while the amplifier runs, and the leakage of
* their pulls at fast ramps both outputs over a held phi2, so these are minimum width. Longer
* channels leak more here.
XSLIN IN sleepb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum width for leakage on a floating node
XSLV1 V1 SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sleep pull, no speed needed
XSLCP CP sleepb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ sleep pull, no speed needed
XSLCN CN SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sleep pull, no speed needed
XSLGN GN SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width for leakage on a floating node
XSLG2N G2N SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width for leakage on a floating node

* estimated wiring
XwV1 V1 VSS cparasitic c=25f
XwCP CP VSS cparasitic c=25f
XwCN CN VSS cparasitic c=25f
XwGN GN VSS cparasitic c=25f
XwG2N G2N VSS cparasitic c=25f

.ends ringamp
