Model parameters: noise frozen on the auto-zero capacitors, from .noise in the auto-zero state
* ngspice has no periodic noise analysis. We take the noise of the amplifier inputs with the
* ringamps held in auto-zero (stage 1 shorted, output stage idle) and the summing nodes reset,
* which is what each C_OS holds when auto-zero opens. That is an estimate of the clocked noise.

Vdd VDD 0 {vdd}
Vcm CM_SOURCE 0 {vcm}
Xcm CM_SOURCE VCM 0 rsil w=4u l=4.6u
Vrefn REFN_SOURCE 0 dc {vrefn} ac 1
Xrefn REFN_SOURCE VREFN 0 rsil w=4u l=4.6u
Xon ON VDD 0 sg13g2_tiehi
Xoff OFF VDD 0 sg13g2_tielo

Xbias OFF VBN VBP VB1N VB1P VDD 0 ringamp_bias

* summing nodes held at VREFN, auto-zero capacitors sized as in the stage
Xreset_p SUM_P ON VREFN 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xreset_n SUM_N ON VREFN 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xos_p SUM_P AMP_IN_P cap_cmim w={os_p_w} l={os_p_l}
Xos_n SUM_N AMP_IN_N cap_cmim w={os_n_w} l={os_n_l}
Xcs_p SUM_P 0 cap_cmim w={cs_p_w} l={cs_p_l}
Xcf_p SUM_P 0 cap_cmim w={cf_p_w} l={cf_p_l}
Xcs_n SUM_N 0 cap_cmim w={cs_n_w} l={cs_n_l}
Xcf_n SUM_N 0 cap_cmim w={cf_n_w} l={cf_n_l}

Xamps AMP_IN_P AMP_IN_N OUTP OUTN ON OFF OFF VCM VBN VBP VB1N VB1P VDD 0 ringamp_pair
Xw_vbn VBN 0 cparasitic c=20f
Xw_vbp VBP 0 cparasitic c=20f
Xw_vb1n VB1N 0 cparasitic c=20f
Xw_vb1p VB1P 0 cparasitic c=20f

* .noise fails under KLU, which the configuration selects for the transients
.option rshunt=1e12 sparse
.control
op
noise v(AMP_IN_P) vrefn dec 20 1k 100g
setplot noise2
let total = onoise_total
echo "noise: side=1 vrms=$&total"
noise v(AMP_IN_N) vrefn dec 20 1k 100g
setplot noise4
let total = onoise_total
echo "noise: side=-1 vrms=$&total"
.endc
.end
