Ringamp: small-signal loop gain of one side at its settled bias, with the stage's feedback network and the next-stage load
.include circuits/ringamp.spice
.include circuits/ringamp_bias.spice
.include circuits/bootstrap_switch.spice
.include circuits/vcm_switch.spice
.include benches/lib/references.spice

Vdd VDD 0 {vdd}
Xrefs VREFP VREFN VCM 0 references

* amplify phase held: enabled, auto-zero open, D = +1
Xtie_en EN VDD 0 sg13g2_tiehi
Xtie_az AZ VDD 0 sg13g2_tielo
Xtie_sleep SLEEP VDD 0 sg13g2_tielo
Xtie_phi1 PHI1 VDD 0 sg13g2_tielo
Xtie_phi1b PHI1B VDD 0 sg13g2_tiehi
Xtie_phi1e PHI1E VDD 0 sg13g2_tielo
Xtie_phi2 PHI2 VDD 0 sg13g2_tiehi
Xtie_phi2b PHI2B VDD 0 sg13g2_tielo
Xtie_refp REFP_B VDD 0 sg13g2_tielo
Xtie_refn REFN VDD 0 sg13g2_tielo
Xtie_vcm VCM_SW VDD 0 sg13g2_tielo
Xtie_vcmb VCM_SW_B VDD 0 sg13g2_tiehi

* held input behind the open sampling switch
Vin IN_SOURCE 0 {vcm}
Xin IN_SOURCE VIN 0 rsil w=2u l=13u

* bias
Xbias PD VBN VBP VB1N VB1P VDD 0 ringamp_bias
Xpd PD VDD 0 sg13g2_tielo
Xw_vbn VBN 0 cparasitic c=20f
Xw_vbp VBP 0 cparasitic c=20f
Xw_vb1n VB1N 0 cparasitic c=20f
Xw_vb1p VB1P 0 cparasitic c=20f

* flip-around network of one side, as in stage_core
Xsample VIN CS CF PHI1 PHI1B VDD 0 bootstrap_switch
Xcs SUM CS cap_cmim w=16.33u l=16.33u
Xcf SUM CF cap_cmim w=16.33u l=16.33u
Xreset SUM PHI1E VREFN 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xos SUM AMP_IN cap_cmim w=18.26u l=18.26u
Xinj SUM VCM cap_cmim w=10u l=10u
Xflip_n CF PHI2 OUT 0 sg13_lv_nmos w=8u l=0.3u ng=2
Xflip_p CF PHI2B OUT VDD sg13_lv_pmos w=16u l=0.3u ng=4
Xdac_p CS REFP_B VREFP VDD sg13_lv_pmos w=8u l=0.13u ng=2
Xdac_n CS REFN VREFN 0 sg13_lv_nmos w=4u l=0.13u ng=1
Xdac_c VCM CS VCM_SW VCM_SW_B VDD 0 vcm_switch
Xsense OUT VCM cap_cmim w=7u l=7u
Xw_sum SUM 0 cparasitic c=8f
Xw_out OUT 0 cparasitic c=15f

* the ringamp under test
Xamp AMP_GATE OUT AZ EN SLEEP VCM VBN VBP VB1N VB1P VDD 0 ringamp

* next-stage load, sampling
* Copies of the input network of benches/lib/next_stage.spice and of the comparators'
* tracking inputs in circuits/strongarm.spice, with their switches held on. The bootstrapped
* gate has no DC level in an operating point, so it is held at VDD + VCM here.
Vboost BOOST_SOURCE 0 {vdd + vcm}
Xboost BOOST_SOURCE BOOST 0 rsil w=2u l=13u
Xnext_s OUT BOOST NEXT_CS 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xnext_f OUT BOOST NEXT_CF 0 sg13_lv_nmos w=30u l=0.13u ng=6
Xnext_cs NEXT_SUM NEXT_CS cap_cmim w=11.55u l=11.55u
Xnext_cf NEXT_SUM NEXT_CF cap_cmim w=11.55u l=11.55u
Xnext_reset NEXT_SUM VDD VREFN 0 sg13_lv_nmos w=5u l=0.13u ng=1
Xcmp_high_n OUT VDD CMP_HIGH 0 sg13_lv_nmos w=6u l=0.3u ng=2
Xcmp_high_p OUT 0 CMP_HIGH VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xcmp_high_a CMP_HIGH VDD cap_cmim w=7u l=7u
Xcmp_high_b CMP_HIGH VDD cap_cmim w=7u l=7u
Xcmp_low_n OUT VDD CMP_LOW 0 sg13_lv_nmos w=6u l=0.3u ng=2
Xcmp_low_p OUT 0 CMP_LOW VDD sg13_lv_pmos w=2u l=0.13u ng=1
Xcmp_low_a CMP_LOW VDD cap_cmim w=7u l=7u
Xcmp_low_b CMP_LOW VDD cap_cmim w=7u l=7u
Xw_next OUT 0 cparasitic c=20f

* loop-gain probe, a measuring instrument of this bench and not part of the IP
* Lbreak closes the loop at DC from the output to the ringamp input, as the settled loop
* does, and opens it above a few hertz. Lsum gives the floating summing node its reset level
* at DC. Vprobe and Iprobe inject voltage and current for the two return ratios.
Lbreak OUT AMP_IN 1e12
Lsum SUM VREFN 1e12
Vprobe AMP_GATE AMP_IN dc 0 ac 1
Iprobe 0 AMP_GATE dc 0 ac 0

.control
op
let out_level = v(OUT)
let vcm_level = v(VCM)
echo "operating: out=$&out_level vcm=$&vcm_level"

ac dec 20 10 10g
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 20 10 10g
let tv = -ac1.amp_in / ac1.amp_gate
let ti = i(Vprobe) / (1 - i(Vprobe))
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.data tv_re tv_im ti_re ti_im
.endc
.end
