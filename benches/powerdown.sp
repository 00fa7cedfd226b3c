Residue stage: sleep current with the clock stopped
.include circuits/residue_stage.spice
.include circuits/stage_core.spice
.include build/wake_sequencer.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice

Vdd VDD 0 {vdd}
Vdd_next VDD_NEXT 0 {vdd}
Xrefs VREFP VREFN VCM 0 references

* ten clocks, then none: the last edge (falling, 475 ns) comes before SLEEP rises at 480 ns
* The clock is high at t = 0, so the operating point is solved in phi1, where the ringamps'
* coupled gates are tied to VB1N; between the phases they have no DC path.
Vclk CLK_SOURCE CLK_START pulse(0 {vdd} 0 100p 100p 24.9n 50n 10)
Vclk_start CLK_START 0 pwl(0 {vdd} 100p 0)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Vsleep SLEEP_SOURCE 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 480n 0 480.1n {vdd})
Xsleep SLEEP_SOURCE SLEEP 0 rsil w=2u l=13u
Vrst RST_SOURCE 0 pwl(0 0 10n 0 10.1n {vdd})
Xrst RST_SOURCE RST_N 0 rsil w=2u l=13u

* a held input in the D = +1 segment while converting
Vinp INP_SOURCE 0 {vcm+0.15}
Vinn INN_SOURCE 0 {vcm-0.15}
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

Xdut VINP VINN VREFP VREFN VCM CLK SLEEP RST_N VOUTP VOUTN DH DL READY VDD 0 residue_stage
Xload VOUTP VOUTN xdut.xcore.phi2 xdut.xcore.phi2b xdut.xcore.phi2e xdut.xcore.phi1 VREFP VREFN VCM
+ VDD_NEXT 0 next_stage
Cdh DH 0 5f
Cdl DL 0 5f
Cready READY 0 5f

.save v(VDD) i(Vdd) v(xdut.amp_en) v(xdut.bias_en) v(xdut.xcore.phi2d)

.control
* The largest step is 10 ns, because nothing switches for the 2.5 us of sleep. With 1 ns the run
* took 70 % longer for the same current.
tran 1n 3000n 0 10n
let supply = v(VDD)[0]
let half = supply / 2
* the stage must have been converting before it slept
meas tran t_running when v(xdut.xcore.phi2d)=$&half rise=1
meas tran t_amp_off when v(xdut.amp_en)=$&half fall=1
meas tran t_bias_off when v(xdut.bias_en)=$&half fall=1
meas tran i_sleep avg i(Vdd) from=2000n to=3000n
let idd_ua = -i_sleep * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
