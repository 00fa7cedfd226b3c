Ringamp pair: output-stage quiescent current at nine settled output levels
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
* Level k is a differential residue of -0.8 V + k 0.2 V, so each output moves 0.1 V a level
* over VCM +/- 0.4 V, and each level is amplified ten times longer than normal.
.param t0=200n
.param period=275n
.func residue(k) {-0.8 + 0.2 * k}
.func decision(k) {k <= 4 ? 1 : -1}
.func side(k) {(residue(k) + decision(k) * (vrefp - vrefn)) / 4}
.func change(k) {t0 + k * period - 100n}

* supply ramp
* The run starts from zero (uic), because the operating point does not converge at every corner.
Vdd VDD 0 pwl(0 0 20n {vdd})
Vdd_next VDD_NEXT 0 pwl(0 0 20n {vdd})
Xrefs VREFP VREFN VCM 0 references
Xtie_hi ENABLE VDD 0 sg13g2_tiehi
Xtie_lo SLEEP VDD 0 sg13g2_tielo

* clock: four normal periods while the bias starts, then nine periods of 25 ns phi1 and 250 ns phi2
Vclk_a CLK_A 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n 4)
Vclk_b CLK_SOURCE CLK_A pulse(0 {vdd} {t0} 100p 100p 24.9n {period} 10)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Xclocks CLK ENABLE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD 0
+ clock_gen

* decisions from the bench, changed with the input before level 5
Vqh QH_SOURCE 0 pwl(0 {vdd} {change(5)} {vdd} {change(5)+1n} 0)
Vqbl QBL_SOURCE 0 pwl(0 0 {change(5)} 0 {change(5)+1n} {vdd})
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
+ {change(8)} {vcm+side(7)} {change(8)+1n} {vcm+side(8)})
Vinn INN_SOURCE 0 pwl(0 {vcm-side(0)}
+ {change(1)} {vcm-side(0)} {change(1)+1n} {vcm-side(1)}
+ {change(2)} {vcm-side(1)} {change(2)+1n} {vcm-side(2)}
+ {change(3)} {vcm-side(2)} {change(3)+1n} {vcm-side(3)}
+ {change(4)} {vcm-side(3)} {change(4)+1n} {vcm-side(4)}
+ {change(5)} {vcm-side(4)} {change(5)+1n} {vcm-side(5)}
+ {change(6)} {vcm-side(5)} {change(6)+1n} {vcm-side(6)}
+ {change(7)} {vcm-side(6)} {change(7)+1n} {vcm-side(7)}
+ {change(8)} {vcm-side(7)} {change(8)+1n} {vcm-side(8)})
Xinp INP_SOURCE VINP 0 rsil w=2u l=13u
Xinn INN_SOURCE VINN 0 rsil w=2u l=13u

* the pair in its flip-around, bias and next-stage load
Xflip VINP VINN VOUTP VOUTN VREFP VREFN VCM PHI1 PHI1B PHI1E PHI2 PHI2B PHI2E
+ REFP_P_B REFN_P VCM_P REFP_N_B REFN_N VCM_N AMP_RUN SLEEP VDD VDD_NEXT 0 pair_flip_around
Cdh DH 0 5f
Cdl DL 0 5f

.control
* output devices of both ringamps, and the load copies of the bias generator's class-AB stacks,
* whose current scaled by the ratio of W/L is the quiescent current the mirrors set
set pmos_p = n.xflip.xpair.xampp.xo3p.nsg13_lv_pmos
set nmos_p = n.xflip.xpair.xampp.xo3n.nsg13_lv_nmos
set pmos_n = n.xflip.xpair.xampn.xo3p.nsg13_lv_pmos
set nmos_n = n.xflip.xpair.xampn.xo3n.nsg13_lv_nmos
set replica_p = n.xflip.xbias.xbphi.nsg13_lv_pmos
set replica_n = n.xflip.xbias.xbnlo.nsg13_lv_nmos

save v(VOUTP) v(VOUTN) v(VCM) @{$pmos_p}[ids] @{$nmos_p}[ids] @{$pmos_n}[ids] @{$nmos_n}[ids]
save @{$replica_p}[ids] @{$replica_n}[ids]
tran 1n 2680n uic

let current_pp = @{$pmos_p}[ids]
let current_np = @{$nmos_p}[ids]
let current_pn = @{$pmos_n}[ids]
let current_nn = @{$nmos_n}[ids]
let scale_p = (@{$pmos_p}[w] / @{$pmos_p}[l] * @{$pmos_p}[mult]) / (@{$replica_p}[w] / @{$replica_p}[l] * @{$replica_p}[mult])
let scale_n = (@{$nmos_p}[w] / @{$nmos_p}[l] * @{$nmos_p}[mult]) / (@{$replica_n}[w] / @{$replica_n}[l] * @{$replica_n}[mult])
let target_p = @{$replica_p}[ids] * scale_p
let target_n = @{$replica_n}[ids] * scale_n

let level = 0
while level < 9
  let t_end = 200e-9 + (level + 1) * 275e-9 - 1e-9
  let outp = 1e30
  let outn = 1e30
  let vcmv = 1e30
  let ipp = 0
  let inp = 0
  let ipn = 0
  let inn = 0
  let targetp = 0
  let targetn = 0
  meas tran outp find v(VOUTP) at=$&t_end
  meas tran outn find v(VOUTN) at=$&t_end
  meas tran vcmv find v(VCM) at=$&t_end
  meas tran ipp find current_pp at=$&t_end
  meas tran inp find current_np at=$&t_end
  meas tran ipn find current_pn at=$&t_end
  meas tran inn find current_nn at=$&t_end
  meas tran targetp find target_p at=$&t_end
  meas tran targetn find target_n at=$&t_end
  echo "quiescent: k=$&level vcm=$&vcmv outp=$&outp outn=$&outn ipp=$&ipp inp=$&inp ipn=$&ipn inn=$&inn targetp=$&targetp targetn=$&targetn"
  let level = level + 1
end
.endc
.end
