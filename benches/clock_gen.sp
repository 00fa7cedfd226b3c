* clock_gen phase gaps

.param tper = 50n

* clock and enable through 50 ohm
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
Xrclk clksrc clk 0 rsil w=2u l=13u
Ven ensrc 0 pwl(0 0 40n 0 40.1n {vdd} 262n {vdd} 262.1n 0)
Xren ensrc en 0 rsil w=2u l=13u
Vdd vdd 0 {vdd}

Xclk clk en phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb phi2d phi2db strobe vdd 0 clock_gen

* estimated phase loads: switch gates, two comparators, DAC logic, wiring
Xlp1 phi1 0 cparasitic c=150f
Xlp1b phi1b 0 cparasitic c=100f
Xlp1e phi1e 0 cparasitic c=100f
Xlp1eb phi1eb 0 cparasitic c=30f
Xlp2 phi2 0 cparasitic c=150f
Xlp2b phi2b 0 cparasitic c=100f
Xlp2e phi2e 0 cparasitic c=60f
Xlp2eb phi2eb 0 cparasitic c=30f
Xlp2d phi2d 0 cparasitic c=100f
Xlp2db phi2db 0 cparasitic c=30f
Xlst strobe 0 cparasitic c=40f

.save v(clk) v(en) v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi2d) v(strobe) v(phi1b) v(phi2b) i(vdd)
.csparam supply = {vdd}
.tran 50p 300n

.control
run
let half = supply/2

* first whole cycle after wake-up (CLK falls at 80 ns) and a later one (180 ns)
set failed = 0
foreach start 60n 160n
  meas tran tclkf when v(clk)=half fall=1 td=$start
  meas tran t1ef when v(phi1e)=half fall=1 td=$start
  meas tran tstr when v(strobe)=half rise=1 td=$start
  meas tran t1f when v(phi1)=half fall=1 td=$start
  meas tran t2r when v(phi2)=half rise=1 td=$start
  meas tran t2dr when v(phi2d)=half rise=1 td=$start
  meas tran tclkr when v(clk)=half rise=1 td=$start
  meas tran t2ef when v(phi2e)=half fall=1 td=$start
  meas tran t2f when v(phi2)=half fall=1 td=$start
  meas tran t2df when v(phi2d)=half fall=1 td=$start
  meas tran t1r when v(phi1)=half rise=1 td=$start
  meas tran t1er when v(phi1e)=half rise=1 td=$start
  meas tran tstf when v(strobe)=half fall=1 td=$start
  if $start = 60n
    let g1 = vector(9)
  end
  let g = vector(9)
  let g[0] = (t1ef - tclkf)*1e9
  let g[1] = (tstr - t1ef)*1e9
  let g[2] = (t1f - t1ef)*1e9
  let g[3] = (t2r - t1f)*1e9
  let g[4] = (t2dr - tstr)*1e9
  let g[5] = (t2ef - tclkr)*1e9
  let g[6] = (t2f - t2ef)*1e9
  let g[7] = (t2df - t2ef)*1e9
  let g[8] = (t1er - t2df)*1e9
  if (t1r - t2df) < (t1er - t2df)
    let g[8] = (t1r - t2df)*1e9
  end
  if $start = 60n
    let g1 = g
  else
    let g2 = g
  end
end

* worse of the two cycles, larger delay or smaller gap
let d1 = g1[0]
if g2[0] > d1
  let d1 = g2[0]
end
let d2 = g1[5]
if g2[5] > d2
  let d2 = g2[5]
end
let w = g1
let k = 1
while k < 9
  if g2[k] < w[k]
    let w[k] = g2[k]
  end
  let k = k + 1
end
let w4 = g1[4]
if g2[4] > w4
  let w4 = g2[4]
end

* phases parked low in sleep, before the wake and after EN falls in phi1
meas tran sleep1 max v(phi1e) from=1n to=39n
meas tran sleep2 max v(strobe) from=1n to=39n
meas tran sleep3 max v(phi2e) from=1n to=39n
meas tran sleep4 max v(phi1) from=265n to=300n
meas tran sleep5 max v(phi2) from=265n to=300n
meas tran sleep6 max v(strobe) from=265n to=300n
meas tran sleep7 max v(phi2d) from=265n to=300n
meas tran sleep8 max v(phi1e) from=265n to=300n
let sleepmax = sleep1
foreach s sleep2 sleep3 sleep4 sleep5 sleep6 sleep7 sleep8
  if $s > sleepmax
    let sleepmax = $s
  end
end

* average supply current at speed, second and third cycles
meas tran iavg avg i(vdd) from=105n to=205n
let power_uw = -iavg*supply*1e6

let gap_phi1e_strobe = w[1]
let gap_phi1e_phi1 = w[2]
let gap_phi1_phi2 = w[3]
let gap_phi2e_phi2 = w[6]
let gap_phi2e_phi2d = w[7]
let gap_phi2_phi1 = w[8]
echo "delay_clk_phi1e_ns = $&d1"
echo "gap_phi1e_strobe_ns = $&gap_phi1e_strobe"
echo "gap_phi1e_phi1_ns = $&gap_phi1e_phi1"
echo "gap_phi1_phi2_ns = $&gap_phi1_phi2"
echo "gap_strobe_phi2d_ns = $&w4"
echo "delay_clk_phi2e_ns = $&d2"
echo "gap_phi2e_phi2_ns = $&gap_phi2e_phi2"
echo "gap_phi2e_phi2d_ns = $&gap_phi2e_phi2d"
echo "gap_phi2_phi1_ns = $&gap_phi2_phi1"
echo "sleep_phase_max_v = $&sleepmax"
echo "power_uw = $&power_uw"
.endc

.end
