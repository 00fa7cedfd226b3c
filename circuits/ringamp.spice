* Ring amplifier with AP-CMOS dead zone and dead-zone degeneration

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

* stage 1, current-starved
XS1P s1p VB1P VDD VDD sg13_lv_pmos w=96u l=0.5u ng=16 $ W/L 48x the 4/1 bias diode; 1.5x this did no better in the stage
XI1P V1 IN s1p VDD sg13_lv_pmos w=8u l=0.35u ng=2 $ 0.35 um: lower threshold at slow, pole above crossover (1 um oscillated)
XI1N V1 IN s1n VSS sg13_lv_nmos w=4u l=0.35u ng=1 $ half the PMOS width for a mid-rail trip point
XS1N s1n VB1N VSS VSS sg13_lv_nmos w=48u l=0.5u ng=8 $ W/L 48x the 2/1 bias diode, as the head

* stage 2 with AP-CMOS dead zone
XI2P CP V1 VDD VDD sg13_lv_pmos w=1u l=0.35u ng=1 $ small gate load on stage 1
XAPN CP VBN CN VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ weak, holds CN below the output NMOS threshold
XAPP CN VBP CP VDD sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS for equal strength
XI2N CN V1 VSS VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 $ small gate load on stage 1

* stage 3
XO3P OUT CP VDD VDD sg13_lv_pmos w=1.4u l=0.35u ng=1 $ wider or shorter rang at typ; 0.5 um settled slower
XO3N OUT CN VSS VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 $ about as strong as the PMOS

* dead-zone degeneration, enabled in EN only
* Short DZD channels keep a high threshold, so they conduct little at mid-rail and more as
* OUT nears a rail, narrowing the dead zone there. The long series switches cap the DZD
* current at a few uA, below what stage 2 overrides, so the positive DZD loop cannot hold
* OUT at a rail (with 1 um switches it did).
XDZN CP OUT dzn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum device, pulls CP as OUT rises
XDZNSW dzn EN VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 $ series switch and current limit
XDZP CN OUT dzp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum device, pulls CN as OUT falls
XDZPSW dzp enb VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 $ series switch and current limit

* auto-zero in AZ, output held at VCM until EN
* The hold lasts until EN, not just AZ, because Cf lands on OUT before the ringamp runs.
XAZN IN AZ V1 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ 0.5 um for drive at VDD/2 and low injection
XAZP IN azb V1 VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 $ 0.5 um for drive at VDD/2 and low injection
XOFFP CP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ only holds a gate node
XOFFN CN idle VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ only holds a gate node
XRSTN OUT idle VCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ charges the load within PHI1 at slow
XRSTP OUT idleb VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ charges the load within PHI1 at slow

* sleep state
XSLIN IN sleepb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ sleep pull, no speed needed
XSLV1 V1 SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sleep pull, no speed needed
XSLCN CN sleepb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ sleep pull, no speed needed

.ends ringamp
