Ringamp pair: closed-loop static transfer over 17 held residues, each amplified ten times longer than normal
.include circuits/ringamp_bias.spice
.include circuits/bootstrap_switch.spice
.include circuits/vcm_switch.spice
.include circuits/clock_gen.spice
.include circuits/dac_logic.spice
.include circuits/strongarm.spice
.include benches/lib/next_stage.spice
.include benches/lib/references.spice
.include benches/lib/pair_flip_around.spice

* residue levels
* Level k is a differential residue of -0.8 V + k 0.1 V, so each output moves 50 mV a level
* over VCM +/- 0.4 V. D = +1 up to the middle level and -1 above it keeps the inputs within
* VCM +/- 0.2 V.
.param t0=200n
.param period=275n
.func residue(k) {-0.8 + 0.1 * k}
.func decision(k) {k <= 8 ? 1 : -1}
.func side(k) {(residue(k) + decision(k) * (vrefp - vrefn)) / 4}
.func change(k) {t0 + k * period - 100n}

* supply ramp, since the run starts from zero (see the options below)
Vdd VDD 0 pwl(0 0 20n {vdd})
Vdd_next VDD_NEXT 0 pwl(0 0 20n {vdd})
Xrefs VREFP VREFN VCM 0 references
Xtie_hi ENABLE VDD 0 sg13g2_tiehi
Xtie_lo SLEEP VDD 0 sg13g2_tielo

* clock: four normal periods while the bias starts, then 17 periods of 25 ns phi1 and 250 ns phi2
Vclk_a CLK_A 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n 4)
Vclk_b CLK_SOURCE CLK_A pulse(0 {vdd} {t0} 100p 100p 24.9n {period} 18)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Xclocks CLK ENABLE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD 0
+ clock_gen

* decisions from the bench, changed with the input before level 9
Vqh QH_SOURCE 0 pwl(0 {vdd} {change(9)} {vdd} {change(9)+1n} 0)
Vqbl QBL_SOURCE 0 pwl(0 0 {change(9)} 0 {change(9)+1n} {vdd})
Xqh QH_SOURCE QH 0 rsil w=2u l=13u
Xqbl QBL_SOURCE QBL 0 rsil w=2u l=13u
Xdac_logic QH QBL PHI2D ENABLE DH DL REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN VDD 0
+ dac_logic

* inputs, each level set 100 ns before its phi1
Vinp INP_SOURCE 0 pwl(0 {vcm+side(0)}
+ {change(1)} {vcm+side(0)} {change(1)+1n} {vcm+side(1)}
+ {change(2)} {vcm+side(1)} {change(2)+1n} {vcm+side(2)}
+ {change(3)} {vcm+side(2)} {change(3)+1n} {vcm+side(3)}
+ {change(4)} {vcm+side(3)} {change(4)+1n} {vcm+side(4)}
+ {change(5)} {vcm+side(4)} {change(5)+1n} {vcm+side(5)}
+ {change(6)} {vcm+side(5)} {change(6)+1n} {vcm+side(6)}
+ {change(7)} {vcm+side(6)} {change(7)+1n} {vcm+side(7)}
+ {change(8)} {vcm+side(7)} {change(8)+1n} {vcm+side(8)}
+ {change(9)} {vcm+side(8)} {change(9)+1n} {vcm+side(9)}
+ {change(10)} {vcm+side(9)} {change(10)+1n} {vcm+side(10)}
+ {change(11)} {vcm+side(10)} {change(11)+1n} {vcm+side(11)}
+ {change(12)} {vcm+side(11)} {change(12)+1n} {vcm+side(12)}
+ {change(13)} {vcm+side(12)} {change(13)+1n} {vcm+side(13)}
+ {change(14)} {vcm+side(13)} {change(14)+1n} {vcm+side(14)}
+ {change(15)} {vcm+side(14)} {change(15)+1n} {vcm+side(15)}
+ {change(16)} {vcm+side(15)} {change(16)+1n} {vcm+side(16)})
Vinn INN_SOURCE 0 pwl(0 {vcm-side(0)}
+ {change(1)} {vcm-side(0)} {change(1)+1n} {vcm-side(1)}
+ {change(2)} {vcm-side(1)} {change(2)+1n} {vcm-side(2)}
+ {change(3)} {vcm-side(2)} {change(3)+1n} {vcm-side(3)}
+ {change(4)} {vcm-side(3)} {change(4)+1n} {vcm-side(4)}
+ {change(5)} {vcm-side(4)} {change(5)+1n} {vcm-side(5)}
+ {change(6)} {vcm-side(5)} {change(6)+1n} {vcm-side(6)}
+ {change(7)} {vcm-side(6)} {change(7)+1n} {vcm-side(7)}
+ {change(8)} {vcm-side(7)} {change(8)+1n} {vcm-side(8)}
+ {change(9)} {vcm-side(8)} {change(9)+1n} {vcm-side(9)}
+ {change(10)} {vcm-side(9)} {change(10)+1n} {vcm-side(10)}
+ {change(11)} {vcm-side(10)} {change(11)+1n} {vcm-side(11)}
+ {change(12)} {vcm-side(11)} {change(12)+1n} {vcm-side(12)}
+ {change(13)} {vcm-side(12)} {change(13)+1n} {vcm-side(13)}
+ {change(14)} {vcm-side(13)} {change(14)+1n} {vcm-side(14)}
+ {change(15)} {vcm-side(14)} {change(15)+1n} {vcm-side(15)}
+ {change(16)} {vcm-side(15)} {change(16)+1n} {vcm-side(16)})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

* the pair in its flip-around, bias and next-stage load
Xflip VINP VINN VOUTP VOUTN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E
+ REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN SLEEP VDD VDD_NEXT 0 pair_flip_around
Cdh DH 0 5f
Cdl DL 0 5f

.save v(VOUTP) v(VOUTN) v(xflip.sum_p) v(xflip.sum_n) v(VCM)

* At 67 dB a 50 mV output step moves the summing node by 22 uV, so the solution must be far
* tighter than by default. No operating point converges that tightly at slow, so the run
* starts from zero (uic) with the supply ramping up.
.option reltol=1e-5 vntol=1e-8

.control
tran 1n 4880n uic
let level = 0
while level < 17
  let t_zero = 200e-9 + level * 275e-9 + 20e-9
  let t_end = 200e-9 + (level + 1) * 275e-9 - 1e-9
  let outp = 1e30
  let outn = 1e30
  let sump = 1e30
  let sumn = 1e30
  let zerop = 1e30
  let zeron = 1e30
  let vcmv = 1e30
  meas tran zerop find v(xflip.sum_p) at=$&t_zero
  meas tran zeron find v(xflip.sum_n) at=$&t_zero
  meas tran sump find v(xflip.sum_p) at=$&t_end
  meas tran sumn find v(xflip.sum_n) at=$&t_end
  meas tran outp find v(VOUTP) at=$&t_end
  meas tran outn find v(VOUTN) at=$&t_end
  meas tran vcmv find v(VCM) at=$&t_end
  echo "level: k=$&level vcm=$&vcmv outp=$&outp outn=$&outn sump=$&sump sumn=$&sumn zerop=$&zerop zeron=$&zeron"
  let level = level + 1
end
.endc
.end
