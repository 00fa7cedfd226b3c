* Ringamp open-loop DC transfer

vdd vdd 0 {vdd}
vpd pds 0 0
Xrpd pds pd 0 rsil w=2u l=13u
XBIAS pd vbn vbp vb1n vb1p vdd 0 ringamp_bias
XWBN vbn 0 cparasitic c=20f
XWBP vbp 0 cparasitic c=20f
XWB1N vb1n 0 cparasitic c=20f
XWB1P vb1p 0 cparasitic c=20f

* amplify phase held, auto-zero and sleep off
vaz azs 0 0
Xraz azs az 0 rsil w=2u l=13u
ven ens 0 {vdd}
Xren ens en 0 rsil w=2u l=13u
vsleep sleeps 0 0
Xrsleep sleeps sleep 0 rsil w=2u l=13u
vcmsrc vcms 0 {vcm}
Xrcm vcms vcm 0 rsil w=2u l=13u

vin ins 0 {vcm}
Xrin ins in 0 rsil w=2u l=13u
XAMP in out az en sleep vcm vbn vbp vb1n vb1p vdd 0 ringamp

* next stage behind its closed sampling switch, two comparator inputs and wire
XNXN out en nx 0 sg13_lv_nmos w=2u l=0.13u ng=1
XNXC nx 0 cap_cmim w=16.33u l=16.33u
XCMP1 out 0 cap_cmim w=13.2u l=13.2u
XCMP2 out 0 cap_cmim w=13.2u l=13.2u
XWOUT out 0 cparasitic c=15f

.save v(out) v(vcm)
.control
* both sweep directions over the whole input range, 20 uV steps
dc vin 0.3 0.9 20u
let vcmv = v(vcm)[0]
meas dc uptrip when v(out)=$&vcmv cross=1
set uptripv = "$&uptrip"
dc vin 0.9 0.3 -20u
let vcmv = v(vcm)[0]
meas dc downtrip when v(out)=$&vcmv cross=1
let uptrip = $uptripv
let hyst_mv = abs(uptrip - downtrip) * 1e3
print uptrip downtrip hyst_mv

* A folded transfer (hysteresis above one step) has no open-loop gain over the swing:
* the DZD loop then holds the output at a rail, and the gain must be taken in closed loop.
if hyst_mv > 0.02
  echo "open-loop transfer folded by the DZD loop: no gain figure"
else
  let lo = uptrip - 1m
  let hi = uptrip + 1m
  set lov = "$&lo"
  set hiv = "$&hi"
  dc vin $lov $hiv 0.2u
  let vcmv = v(vcm)[0]
  let gain = abs(deriv(v(out)))
  let inside = (v(out) ge vcmv - 0.4) and (v(out) le vcmv + 0.4)
  let masked = gain * inside + 1e9 * (1 - inside)
  let gain_min_db = db(vecmin(masked))
  print gain_min_db
end
.endc
.end
