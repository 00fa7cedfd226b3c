Model parameters: the stage's capacitors at 1 MHz
* Sizes are the stage's own, which the model's runner reads from circuits/stage_core.spice
* and circuits/sc_cmfb.spice.

Vac DRIVE 0 dc 0 ac 1
Vcs_p DRIVE CS_P_TOP 0
Xcs_p CS_P_TOP 0 cap_cmim w={cs_p_w} l={cs_p_l}
Vcf_p DRIVE CF_P_TOP 0
Xcf_p CF_P_TOP 0 cap_cmim w={cf_p_w} l={cf_p_l}
Vos_p DRIVE OS_P_TOP 0
Xos_p OS_P_TOP 0 cap_cmim w={os_p_w} l={os_p_l}
Vcs_n DRIVE CS_N_TOP 0
Xcs_n CS_N_TOP 0 cap_cmim w={cs_n_w} l={cs_n_l}
Vcf_n DRIVE CF_N_TOP 0
Xcf_n CF_N_TOP 0 cap_cmim w={cf_n_w} l={cf_n_l}
Vos_n DRIVE OS_N_TOP 0
Xos_n OS_N_TOP 0 cap_cmim w={os_n_w} l={os_n_l}

Vinj_p DRIVE INJ_P_TOP 0
Xinj_p INJ_P_TOP 0 cap_cmim w={inject_p_w} l={inject_p_l}
Vinj_n DRIVE INJ_N_TOP 0
Xinj_n INJ_N_TOP 0 cap_cmim w={inject_n_w} l={inject_n_l}

.control
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let cs_p = abs(imag(i(vcs_p))) * scale
let cf_p = abs(imag(i(vcf_p))) * scale
let os_p = abs(imag(i(vos_p))) * scale
let cs_n = abs(imag(i(vcs_n))) * scale
let cf_n = abs(imag(i(vcf_n))) * scale
let os_n = abs(imag(i(vos_n))) * scale
let inj_p = abs(imag(i(vinj_p))) * scale
let inj_n = abs(imag(i(vinj_n))) * scale
echo "capacitor: side=1 cs=$&cs_p cf=$&cf_p os=$&os_p inj=$&inj_p"
echo "capacitor: side=-1 cs=$&cs_n cf=$&cf_n os=$&os_n inj=$&inj_n"
.endc
.end
