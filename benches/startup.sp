* Bias generator start-up

.include circuits/ringamp_pair.spice

.param tpd=2u
.param tramp=1u

* case 1: supply up, power-down released at tpd
vdda vdda 0 {vdd}
vpda pdas 0 pulse({vdd} 0 {tpd} 100p 100p 1 2)
Xrpda pdas pda 0 rsil w=2u l=13u
XBIASA pda vbna vbpa vb1na vb1pa vdda 0 ringamp_bias
XLOADA vbna vbpa vb1na vb1pa vdda biasload

* case 2: 1 us supply ramp from zero with power-down low
vddb vddbs 0 pwl(0 0 100n 0 {100n+tramp} {vdd})
Xrddb vddbs vddb 0 rsil w=20u l=2u
vpdb pdbs 0 0
Xrpdb pdbs pdb 0 rsil w=2u l=13u
XBIASB pdb vbnb vbpb vb1nb vb1pb vddb 0 ringamp_bias
XLOADB vbnb vbpb vb1nb vb1pb vddb biasload

* both ringamps in auto-zero, where stage 1 and stage 2 draw their current
.subckt biasload vbn vbp vb1n vb1p vdd
XWBN vbn 0 cparasitic c=20f
XWBP vbp 0 cparasitic c=20f
XWB1N vb1n 0 cparasitic c=20f
XWB1P vb1p 0 cparasitic c=20f
XPAIR inp inn outp outn vdd 0 0 vcm vbn vbp vb1n vb1p vdd 0 ringamp_pair
XCOSP inp 0 cap_cmim w=18.3u l=18.3u
XCOSN inn 0 cap_cmim w=18.3u l=18.3u
XLP outp 0 cap_cmim w=16.33u l=16.33u
XLN outn 0 cap_cmim w=16.33u l=16.33u
Xrvcmhi vdd vcm 0 rsil w=0.5u l=700u
Xrvcmlo vcm 0 0 rsil w=0.5u l=700u
XWCM vcm 0 cparasitic c=20f
.ends

.save v(vbna) v(vbpa) v(vb1na) v(vb1pa) v(vbnb) v(vbpb) v(vb1nb) v(vb1pb) v(vdda) v(vddb)
.option method=gear reltol=1e-4
.control
tran 1n 4u
let worst = 0

* A sample counts as outside when it is more than 2% from the line's final value, or within
* 0.1 V of the line's off rail. A bias that never starts stays at its off rails, so its
* outputs are outside to the end of the run and the figure fails its limit.

* power-down release with the supply up, at 2 us
foreach node vbna vb1na
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = (abs(wave - final) gt 0.02 * final) or (wave lt 0.1)
  let settle = vecmax(outside * time) - 2u
  if settle > worst
    let worst = settle
  end
end
foreach node vbpa vb1pa
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = (abs(wave - final) gt 0.02 * final) or (wave gt v(vdda) - 0.1)
  let settle = vecmax(outside * time) - 2u
  if settle > worst
    let worst = settle
  end
end

* 1 us supply ramp, from its end at 1.1 us
foreach node vbnb vb1nb
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = (abs(wave - final) gt 0.02 * final) or (wave lt 0.1)
  let settle = vecmax(outside * time) - 1.1u
  if settle > worst
    let worst = settle
  end
end
foreach node vbpb vb1pb
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = (abs(wave - final) gt 0.02 * final) or (wave gt v(vddb) - 0.1)
  let settle = vecmax(outside * time) - 1.1u
  if settle > worst
    let worst = settle
  end
end

let settle_ns = worst * 1e9
print settle_ns
.endc
.end
