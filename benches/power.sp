Residue stage: supply power over 16 conversions of a near full-scale sine
.include circuits/residue_stage.spice
.include circuits/stage_core.spice
.include build/wake_sequencer.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice

* 8.75 MHz (7 cycles in 16 conversions) at 0.75 V differential amplitude, -0.55 dBFS
.param amplitude=0.375 frequency=8.75e6

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references

* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Vsleep SLEEP_SOURCE 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
Xsleep SLEEP_SOURCE SLEEP 0 rsil w=2u l=13u
Vrst RST_SOURCE 0 pwl(0 0 10n 0 10.1n {vdd})
Xrst RST_SOURCE RST_N 0 rsil w=2u l=13u

Vinp INP_SOURCE 0 sin({vcm} {amplitude} {frequency} 800n)
Vinn INN_SOURCE 0 sin({vcm} {-amplitude} {frequency} 800n)
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK SLEEP RST_N VOUTP VOUTN DH DL READY VDD 0 residue_stage
Xload VOUTP VOUTN xdut.xcore.phi2 xdut.xcore.phi2b xdut.xcore.phi2e xdut.xcore.phi1 VREFP VREFN VCM
+ VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f
Cready READY 0 5f

.save v(VDD) i(Vdd) v(READY)

.control
tran 1n 1655n
let supply = v(VDD)[0]
let half = supply / 2
meas tran t_ready when v(READY)=$&half rise=1
if t_ready > 810e-9
  echo "READY rose late"
  quit 1
end
* conversions 16 to 31 lie between the clock edges at 850 ns and 1650 ns
meas tran i_supply avg i(Vdd) from=850n to=1650n
let supply_mw = -i_supply * supply * 1e3
echo "supply_mw = $&supply_mw"
.endc
.end
