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

* power-down release with the supply up, at 2 us
let vddend = v(vdda)[length(v(vdda)) - 1]
foreach node vbna vb1na vbpa vb1pa
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = abs(wave - final) gt 0.02 * final
  let settle = vecmax(outside * time) - 2u
  if settle > worst
    let worst = settle
  end
end

* 1 us supply ramp, from its end at 1.1 us
let vddend = v(vddb)[length(v(vddb)) - 1]
foreach node vbnb vb1nb vbpb vb1pb
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = abs(wave - final) gt 0.02 * final
  let settle = vecmax(outside * time) - 1.1u
  if settle > worst
    let worst = settle
  end
end

* A bias that never started sits at its off rails and looks settled. It counts as not settled
* within the 2 us that both cases observe, so the figure then fails its limit.
foreach node vbna vb1na vbnb vb1nb
  if v($node)[length(v($node)) - 1] < 0.1
    let worst = 2u
  end
end
foreach node vbpa vb1pa
  if v($node)[length(v($node)) - 1] > v(vdda)[length(v(vdda)) - 1] - 0.1
    let worst = 2u
  end
end
foreach node vbpb vb1pb
  if v($node)[length(v($node)) - 1] > v(vddb)[length(v(vddb)) - 1] - 0.1
    let worst = 2u
  end
end

let settle_ns = worst * 1e9
print settle_ns
.endc
.end
