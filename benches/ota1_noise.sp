Adaplex OTA1 input-referred noise in integrator 1
* ==============================================================================
* ota1_noise.sp : OTA1 input-referred flicker noise, phi2 transfer
* ==============================================================================

.param state = 0
.param chop  = 0
.param rsum1 = 10meg
.param rcf1  = 100meg
.param rsum2 = 10meg
.param rcf2  = 100meg

.include $ROOT/benches/held_states.spice

.control
set num_threads=1
optran 1 1 1 0 0 0
op
alter vdin1p acmag = 1
noise v(op1, on1) vdin1p dec 20 1 100 1
setplot noise1

* OTA1's own flicker, referred to vdin1p
let gain2 = onoise_spectrum^2 / inoise_spectrum^2
let flicker = 0 * gain2
let flicker = flicker + onoise_n.xota1.xmnb.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmnm.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpb.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmnt.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmptb.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmncm.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpcb.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpnc.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmncb.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpt.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpip.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpin.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpsp.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpsn.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpcp.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmpcn.nsg13_lv_pmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmncp.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmncn.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmnsp.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmnsn.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmnfp.nsg13_lv_nmos_flicker^2 / gain2
let flicker = flicker + onoise_n.xota1.xmnfn.nsg13_lv_nmos_flicker^2 / gain2
let pair = (onoise_n.xota1.xmpip.nsg13_lv_pmos_flicker^2 + onoise_n.xota1.xmpin.nsg13_lv_pmos_flicker^2) / gain2
let cmfb_sinks = (onoise_n.xota1.xmnfp.nsg13_lv_nmos_flicker^2 + onoise_n.xota1.xmnfn.nsg13_lv_nmos_flicker^2) / gain2
let pair_share = pair[0] / flicker[0]
let cmfb_share = cmfb_sinks[0] / flicker[0]
let density_1hz = sqrt(flicker[0]) * 1e6
let density_100hz = sqrt(flicker[40] * 100) * 1e6
let total_1hz = inoise_spectrum[0] * 1e6
echo "pair share $&pair_share, cmfb sink share $&cmfb_share, 1/f from 100 Hz $&density_100hz, all devices $&total_1hz"
echo "flicker_uv_1hz = $&density_1hz"
.endc

.end
