* StrongARM comparators at +/-Vref/4: thresholds, input load, kick and 1 mV decisions

.param tper = 50n
.param vd0 = 0.2
.param vd1 = -0.2
.param vd2 = 0.2
.param vd3 = -0.2

* supplies and references with their own source impedance
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddt vddt 0 {vdd}
Vrp vrpsrc 0 {vrefp}
Xrrp vrpsrc vrefp 0 rsil w=4u l=4.6u
Vrn vrnsrc 0 {vrefn}
Xrrn vrnsrc vrefn 0 rsil w=4u l=4.6u
Vcm vcmsrc 0 {vcm}
Xrcm vcmsrc vcm 0 rsil w=4u l=4.6u

* clock, enable and reset through 50 ohm
* EN and RST are held for the first few ns, as after a wake-up, so the run starts from a
* defined state with the gate nodes low. Both go to sleep again after the last cycle.
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
Xrclk clksrc clk 0 rsil w=2u l=13u
Ven ensrc 0 pwl(0 0 2n 0 2.1n {vdd} 215n {vdd} 215.1n 0)
Xren ensrc en 0 rsil w=2u l=13u
Vrst rstsrc 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 216n 0 216.1n {vdd})
Xrrst rstsrc rst 0 rsil w=2u l=13u
Vrstn rstnsrc 0 {vdd}
Xrrstn rstnsrc rstn 0 rsil w=2u l=13u

* differential input, one level a cycle, moved 10 ns into phi2
Vinp inpsrc 0 pwl(0 {vcm+vd0/2} 40n {vcm+vd0/2} 40.1n {vcm+vd1/2} 90n {vcm+vd1/2} 90.1n {vcm+vd2/2}
+ 140n {vcm+vd2/2} 140.1n {vcm+vd3/2})
Xrinp inpsrc inp 0 rsil w=2u l=13u
Vinn innsrc 0 pwl(0 {vcm-vd0/2} 40n {vcm-vd0/2} 40.1n {vcm-vd1/2} 90n {vcm-vd1/2} 90.1n {vcm-vd2/2}
+ 140n {vcm-vd2/2} 140.1n {vcm-vd3/2})
Xrinn innsrc inn 0 rsil w=2u l=13u

* 400 fF on each input, the sampling capacitors that the same node drives in the stage
Xcinp inp 0 cap_cmim w=16.33u l=16.33u
Xcinn inn 0 cap_cmim w=16.33u l=16.33u

* a third comparator on its own inputs, for its input capacitance: INP rises by 20 mV
* over 8 ns of the first phi1 and again over 8 ns of the second, INN stays at VCM
Vtp tpsrc 0 pwl(0 {vcm} 12n {vcm} 20n {vcm+0.02} 62n {vcm+0.02} 70n {vcm+0.04})
Xrtp tpsrc tp 0 rsil w=2u l=13u
Vtn tnsrc 0 {vcm}
Xrtn tnsrc tn 0 rsil w=2u l=13u
Xtest tp tn vrefp vrefn vcm phi1e phi1 strobe rst qt qbt vddt 0 strongarm

Xclk clk en phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phi2d phi2db strobe vdd 0 clock_gen

* the +Vref/4 comparator, and the -Vref/4 one with its references swapped
* on their own supply, to read their power and sleep current
Xhigh inp inn vrefp vrefn vcm phi1e phi1 strobe rst qh qbh vddc 0 strongarm
Xlow inp inn vrefn vrefp vcm phi1e phi1 strobe rst ql qbl vddc 0 strongarm

Xdac qh qbl phi2d rstn dh dl refppb refnp vcmp refpnb refnn vcmn run vdd 0 dac_logic

* phase and drive loads
Xlp1 phi1 0 cparasitic c=150f
Xlp1b phi1b 0 cparasitic c=100f
Xlp1e phi1e 0 cparasitic c=100f
Xlp2 phi2 0 cparasitic c=150f
Xlp2b phi2b 0 cparasitic c=100f
Xlp2e phi2e 0 cparasitic c=60f
Xlp2d phi2d 0 cparasitic c=100f
Xlst strobe 0 cparasitic c=20f
Xlqh qh 0 cparasitic c=5f
Xlqbh qbh 0 cparasitic c=5f
Xlql ql 0 cparasitic c=5f
Xlqbl qbl 0 cparasitic c=5f
Xlqt qt 0 cparasitic c=5f
Xlqbt qbt 0 cparasitic c=5f
Xld1 refppb 0 cparasitic c=30f
Xld2 refnp 0 cparasitic c=30f
Xld3 vcmp 0 cparasitic c=30f
Xld4 refpnb 0 cparasitic c=30f
Xld5 refnn 0 cparasitic c=30f
Xld6 vcmn 0 cparasitic c=30f

* A 1 Tohm shunt on every node lets the operating point converge at slow, where the
* floating gate nodes otherwise stop it. It adds well under 1 nA.
.option rshunt=1e12
.csparam supply = {vdd}
.save v(strobe) v(phi1e) v(phi1) v(phi2d) v(inp) v(inn) i(vtp) v(qh) v(qbh) v(ql) v(qbl) v(dh) v(dl) i(vdd) i(vddc)
.tran 50p 110n

.control
let half = supply/2
run

* input capacitance from the ramp current of the third comparator, 20 mV in 8 ns
meas tran iramp1 avg i(vtp) from=14n to=20n
meas tran iramp2 avg i(vtp) from=64n to=70n
meas tran irest1 avg i(vtp) from=22n to=28n
meas tran irest2 avg i(vtp) from=72n to=78n
let input_ff = -0.5*((iramp1 - irest1) + (iramp2 - irest2))*8n/0.02*1e15
set cin = $&input_ff

* kick on the 400 fF input nodes at the comparators' sampling edge, from 50 ps before PHI1
* falls to 3 ns after it, against the input just before the edge
let kick = 0
foreach k 0 1
  let start = 25n + 50n*$k
  let tedge = -1
  meas tran tedge when v(phi1)=half fall=1 td=$&start
  if tedge < start
    echo "no PHI1 edge in cycle $k"
    quit 1
  end
  let tref = tedge - 50p
  let tend = tedge + 3n
  meas tran pref find v(inp) at=$&tref
  meas tran nref find v(inn) at=$&tref
  meas tran pmax max v(inp) from=$&tref to=$&tend
  meas tran pmin min v(inp) from=$&tref to=$&tend
  meas tran nmax max v(inn) from=$&tref to=$&tend
  meas tran nmin min v(inn) from=$&tref to=$&tend
  foreach d pmax-pref pref-pmin nmax-nref nref-nmin
    if ($d) > kick
      let kick = $d
    end
  end
end
let kick_mv = 1000*kick
set kickv = $&kick_mv

* thresholds by bisection on the decisions, the high comparator in the first cycle and the
* low one in the second, from +/-150 mV to +/-250 mV in nine steps (0.2 mV)
* The held gate difference is no measure here: the tail's turn-on moves the gates while
* the latch decides, so only the decisions tell where the threshold is.
* Each run starts a new plot, so the bounds are kept in shell variables.
set hlo = 0.15
set hhi = 0.25
set llo = -0.25
set lhi = -0.15
set halfv = $&half
set step = 0
repeat 9
  let hmid = ($hlo + $hhi)/2
  let lmid = ($llo + $lhi)/2
  set hmidv = $&hmid
  set lmidv = $&lmid
  alterparam vd0 = $hmidv
  alterparam vd1 = $lmidv
  reset
  tran 50p 110n
  let qa = -1
  let qb = -1
  let qc = -1
  let qd = -1
  meas tran qa max v(qh) from=28n to=45n
  meas tran qb max v(qbh) from=28n to=45n
  meas tran qc max v(ql) from=78n to=95n
  meas tran qd max v(qbl) from=78n to=95n
  if qa < 0 | qb < 0 | qc < 0 | qd < 0
    echo "no decision read in search step $step"
    quit 1
  end
  if qa > $halfv & qb < $halfv
    set hhi = $hmidv
  else
    set hlo = $hmidv
  end
  if qc > $halfv & qd < $halfv
    set lhi = $lmidv
  else
    set llo = $lmidv
  end
end
let half = $halfv
let thrh = ($hlo + $hhi)/2
let thrl = ($llo + $lhi)/2
if thrh > 0.249 | thrh < 0.151 | thrl > -0.151 | thrl < -0.249
  echo "a threshold is outside the search range"
  quit 1
end
let threshold_mv_high = 1000*thrh
let threshold_mv_low = 1000*thrl
set thh = $&threshold_mv_high
set thl = $&threshold_mv_low

* last run, 1 mV either side of each threshold
let a0 = thrh + 1m
let a1 = thrh - 1m
let a2 = thrl + 1m
let a3 = thrl - 1m
alterparam vd0 = $&a0
alterparam vd1 = $&a1
alterparam vd2 = $&a2
alterparam vd3 = $&a3
reset
tran 50p 260n
let half = $halfv

* cycle k samples at 30 ns + 50 ns k
* decision time from STROBE to the output that should rise, and the wrong one must stay low
let worst = 0
let wrong = 0
let margin = 1
foreach k 0 1 2 3
  let start = 25n + 50n*$k
  let stop = start + 20n
  if $k = 0
    set good = qh
    set bad = qbh
  end
  if $k = 1
    set good = qbh
    set bad = qh
  end
  if $k = 2
    set good = ql
    set bad = qbl
  end
  if $k = 3
    set good = qbl
    set bad = ql
  end
  let ts = 1
  let tq = 1
  let td = -1
  let vbad = supply
  meas tran ts when v(strobe)=half rise=1 td=$&start
  meas tran tq when v($good)=half rise=1 td=$&start
  meas tran td when v(phi2d)=half rise=1 td=$&start
  meas tran vbad max v($bad) from=$&start to=$&stop
  let dt = tq - ts
  if dt > worst
    let worst = dt
  end
  if (td - tq) < margin
    let margin = td - tq
  end
  if vbad > half
    let wrong = wrong + 1
  end
  if tq > stop
    let wrong = wrong + 1
  end
  if ts > stop
    let wrong = wrong + 1
  end
end

* captured decisions: D = +1, 0, 0, -1
let dacerr = 0
foreach k 0 1 2 3
  let at = 25n + 50n*$k + 10n
  let vdh = -supply
  let vdl = -supply
  meas tran vdh find v(dh) at=$&at
  meas tran vdl find v(dl) at=$&at
  if $k = 0
    let want = 1
    let wantl = 1
  end
  if $k = 1
    let want = 0
    let wantl = 1
  end
  if $k = 2
    let want = 0
    let wantl = 1
  end
  if $k = 3
    let want = 0
    let wantl = 0
  end
  if abs(vdh/supply - want) > 0.1
    let dacerr = dacerr + 1
  end
  if abs(vdl/supply - wantl) > 0.1
    let dacerr = dacerr + 1
  end
end

* average supply power over the four cycles, and the comparators' sleep current
meas tran iavg avg i(vdd) from=5n to=205n
meas tran icmp avg i(vddc) from=5n to=205n
meas tran ileak avg i(vddc) from=240n to=260n
let power_uw = -iavg*supply*1e6
let comparator_power_uw = -icmp*supply*1e6
let sleep_na = -ileak*1e9
if td < 0
  let wrong = wrong + 1
end

let decision_ns = worst*1e9
let margin_ns = margin*1e9
if wrong = 0
  echo "decision_ns = $&decision_ns"
else
  echo "wrong decisions: $&wrong"
end
echo "phi2d_margin_ns = $&margin_ns"
echo "threshold_mv_high = $thh"
echo "threshold_mv_low = $thl"
echo "input_ff = $cin"
echo "kick_mv = $kickv"
echo "dac_errors = $&dacerr"
echo "logic_power_uw = $&power_uw"
echo "comparator_power_uw = $&comparator_power_uw"
echo "sleep_na = $&sleep_na"
.endc

.end
