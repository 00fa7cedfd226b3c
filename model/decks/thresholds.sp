Model parameters: thresholds of the two comparators by bisection on their decisions
.include benches/lib/references.spice

.param vhigh=0.2 vlow=-0.2

Vdd VDD 0 {vdd}
Xrefs VREFP VREFN VCM 0 references

* Enable and reset are held for the first few ns, as after a wake-up, so the first cycle
* starts with the comparators' gate nodes low.
Venable ENABLE_SOURCE 0 pwl(0 0 2n 0 2.1n {vdd})
Xenable ENABLE_SOURCE ENABLE 0 rsil w=2u l=13u
Vreset RESET_SOURCE 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Xreset RESET_SOURCE RST 0 rsil w=2u l=13u

Vclk CLK_SOURCE 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
Xclk CLK_SOURCE CLK 0 rsil w=2u l=13u
Xclocks CLK ENABLE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B PHI2E PHI2EB PHI2D PHI2DB STROBE VDD 0
+ clock_gen

* Each comparator has its own input pair, held through 50 ohm and loaded by the 400 fF
* that the same node drives in the stage.
Vhp HIGH_P_SOURCE 0 {vcm + vhigh / 2}
Vhn HIGH_N_SOURCE 0 {vcm - vhigh / 2}
Vlp LOW_P_SOURCE 0 {vcm + vlow / 2}
Vln LOW_N_SOURCE 0 {vcm - vlow / 2}
Xhp HIGH_P_SOURCE HIGH_P 0 rsil w=2u l=13u
Xhn HIGH_N_SOURCE HIGH_N 0 rsil w=2u l=13u
Xlp LOW_P_SOURCE LOW_P 0 rsil w=2u l=13u
Xln LOW_N_SOURCE LOW_N 0 rsil w=2u l=13u
Xchp HIGH_P 0 cap_cmim w=16.33u l=16.33u
Xchn HIGH_N 0 cap_cmim w=16.33u l=16.33u
Xclp LOW_P 0 cap_cmim w=16.33u l=16.33u
Xcln LOW_N 0 cap_cmim w=16.33u l=16.33u

Xhigh HIGH_P HIGH_N VREFP VREFN VCM PHI1E PHI1 STROBE RST QH QBH VDD 0 strongarm
Xlow LOW_P LOW_N VREFN VREFP VCM PHI1E PHI1 STROBE RST QL QBL VDD 0 strongarm
Xlqh QH 0 cparasitic c=5f
Xlqbh QBH 0 cparasitic c=5f
Xlql QL 0 cparasitic c=5f
Xlqbl QBL 0 cparasitic c=5f
Xw_phi1 PHI1 0 cparasitic c=150f
Xw_phi1e PHI1E 0 cparasitic c=100f
Xw_strobe STROBE 0 cparasitic c=20f

.option rshunt=1e12
.save v(QH) v(QBH) v(QL) v(QBL) v(VDD) v(PHI1E) v(PHI1)

* Six halvings of +/-64 mV around each nominal threshold leave 2 mV, which is far inside the
* stage's redundancy. Decisions are read in the second cycle, because at slow the low
* comparator's first decision after reset is wrong. Each run starts a new plot, so the bounds
* are kept in shell variables. The largest step is 1 ns, since the decisions need no finer grid
* between the clock edges.
.control
set hlo = 0.136
set hhi = 0.264
set llo = -0.264
set lhi = -0.136
repeat 6
  let hmid = ($hlo + $hhi) / 2
  let lmid = ($llo + $lhi) / 2
  set hmidv = $&hmid
  set lmidv = $&lmid
  alterparam vhigh = $hmidv
  alterparam vlow = $lmidv
  reset
  tran 100p 100n 0 1n
  let half = v(VDD)[0] / 2
  let qa = -1
  let qb = -1
  let qc = -1
  let qd = -1
  meas tran qa max v(QH) from=82n to=98n
  meas tran qb max v(QBH) from=82n to=98n
  meas tran qc max v(QL) from=82n to=98n
  meas tran qd max v(QBL) from=82n to=98n
  if qa < 0 | qb < 0 | qc < 0 | qd < 0
    echo "error: no decision read"
    quit 1
  end
  if (qa > half) = (qb > half)
    echo "error: the high comparator did not decide"
    quit 1
  end
  if (qc > half) = (qd > half)
    echo "error: the low comparator did not decide"
    quit 1
  end
  if qa > half
    set hhi = $hmidv
  else
    set hlo = $hmidv
  end
  if qc > half
    set lhi = $lmidv
  else
    set llo = $lmidv
  end
end
let high = ($hlo + $hhi) / 2
let low = ($llo + $lhi) / 2

* The summing nodes open on PHI1E and the comparators sample on PHI1, later.
let skew = -1
meas tran skew trig v(PHI1E) val=$&half fall=1 targ v(PHI1) val=$&half fall=1
echo "threshold: high=$&high low=$&low skew=$&skew"
.endc
.end
