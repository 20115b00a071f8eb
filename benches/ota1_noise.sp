Adaplex OTA1 input-referred noise in integrator 1
* ==============================================================================
* ota1_noise.sp : OTA1 input-referred flicker noise, phi2 transfer
* ==============================================================================

.param ph2   = 1
.param ph1   = 0

* Averaged refresh of one CMFB capacitor (Cr 100 fF) at 2.097 MHz over
* three active slots of four.
.param req   = {1 / (2.097152e6 * 0.75 * 100f)}

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdda  vdda  0 {vdd}
vddd  vddd  0 {vddd}
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias

vrp   vrp   0 0.85
vrn   vrn   0 0.35
rrp   vrp   vrefp 100
rrn   vrn   vrefn 100

* ------------------------------------------------------------------------------
* Rail dividers, 25 kohm per pin at 0.6 V
* ------------------------------------------------------------------------------
vrail rail  0 0.6
rip1  rail  inp1 25k
rin1  rail  inn1 25k
rip2  rail  inp2 25k
rin2  rail  inn2 25k
rip3  rail  inp3 25k
rin3  rail  inn3 25k

* ------------------------------------------------------------------------------
* Static switch levels
* ------------------------------------------------------------------------------
vsh    sh    0 0
vshb   shb   vddd 0
vshe   she   0 0
vsheb  sheb  vddd 0

vr1p   ref1p  0 {ph2 * vddd}
vr1pb  ref1pb 0 {(1 - ph2) * vddd}
vr1n   ref1n  0 0
vr1nb  ref1nb vddd 0
vr2p   ref2p  0 0
vr2pb  ref2pb vddd 0
vr2n   ref2n  0 0
vr2nb  ref2nb vddd 0
vr3p   ref3p  0 0
vr3pb  ref3pb vddd 0
vr3n   ref3n  0 0
vr3nb  ref3nb vddd 0

vsel1  sel1  0 {ph2 * vddd}
vsel1b sel1b 0 {(1 - ph2) * vddd}
vsel2  sel2  0 0
vsel2b sel2b vddd 0
vsel3  sel3  0 0
vsel3b sel3b vddd 0

vbs1   bs1   vddd 0
vbs1b  bs1b  0 0
vbs2   bs2   0 0
vbs2b  bs2b  vddd 0
vbs3   bs3   0 0
vbs3b  bs3b  vddd 0
vbo1   bo1   vddd 0
vbo1b  bo1b  0 0
vbo2   bo2   0 0
vbo2b  bo2b  vddd 0
vbo3   bo3   0 0
vbo3b  bo3b  vddd 0
vpk1   pk1   0 0
vpk1b  pk1b  vddd 0
vpk2   pk2   vddd 0
vpk2b  pk2b  0 0
vpk3   pk3   vddd 0
vpk3b  pk3b  0 0
veq    eq    0 0
veqb   eqb   vddd 0
vrst   rst   0 0
vrstb  rstb  vddd 0

vphi1   phi1   0 {ph1 * vddd}
vphi1b  phi1b  0 {(1 - ph1) * vddd}
vphi1e  phi1e  0 {ph1 * vddd}
vphi1eb phi1eb 0 {(1 - ph1) * vddd}
vphi2   phi2   0 {ph2 * vddd}
vphi2b  phi2b  0 {(1 - ph2) * vddd}
vphi2e  phi2e  0 {ph2 * vddd}
vphi2eb phi2eb 0 {(1 - ph2) * vddd}
vcrefp  refp   0 {ph2 * vddd}
vcrefpb refpb  0 {(1 - ph2) * vddd}
vcrefn  refn   0 0
vcrefnb refnb  vddd 0

* ------------------------------------------------------------------------------
* Integrator 1
* ------------------------------------------------------------------------------
xs1   inp1 inn1 a1p a1n vrefp vrefn vcmi sh shb she sheb ref1p ref1pb ref1n ref1nb vdda 0 sampler
xs2   inp2 inn2 a2p a2n vrefp vrefn vcmi sh shb she sheb ref2p ref2pb ref2n ref2nb vdda 0 sampler
xs3   inp3 inn3 a3p a3n vrefp vrefn vcmi sh shb she sheb ref3p ref3pb ref3n ref3nb vdda 0 sampler
xmux  a1p a1n a2p a2n a3p a3n sump1 sumn1 sel1 sel1b sel2 sel2b sel3 sel3b vdda 0 mux

* Noise input in series with OTA1's inverting input
vnin  inx1 sumn1 dc 0 ac 1
xota1  inx1 sump1 op1 on1 cmfb1 ibias1 vdda 0 ota
xcmfb1 op1 on1 cmfb1 vcmo vbref phi1 phi1b phi2 phi2b vdda 0 cmfb
xbank1 sumn1 sump1 op1 on1 bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+      pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst rstb vcmi vcmo vdda 0 int1_bank

* ------------------------------------------------------------------------------
* Integrator 2, OTA1's load in phi1
* ------------------------------------------------------------------------------
xbank2 op1 on1 sump2 sumn2 op2 on2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+      refp refpb refn refnb bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+      pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst rstb vrefp vrefn vcmi vcmo vdda 0 int2_bank
xota2  sump2 sumn2 op2 on2 cmfb2 ibias2 vdda 0 ota2
xcmfb2 op2 on2 cmfb2 vcmo vbref phi1 phi1b phi2 phi2b vdda 0 cmfb

* The comparator is held in reset.
vclk  clk 0 0
xcmp  op2 on2 clk q qb vdda 0 comparator

* ------------------------------------------------------------------------------
* Operating-point paths
* ------------------------------------------------------------------------------
* The summing nodes have no DC path. 10 M to vcmi and 100 M across each Cf set
* the operating point, and they are noiseless because in the running circuit
* the loop corrects their charge every sample. rshunt lets op converge on the
* nodes that only off switches define.
rbp1 sump1 vcmi 10meg  noisy=0
rbn1 sumn1 vcmi 10meg  noisy=0
rfp1 sump1 op1  100meg noisy=0
rfn1 sumn1 on1  100meg noisy=0
rbp2 sump2 vcmi 10meg  noisy=0
rbn2 sumn2 vcmi 10meg  noisy=0
rfp2 sump2 on2  100meg noisy=0
rfn2 sumn2 op2  100meg noisy=0

bq1 q1 0 v = v(vbref) + (v(op1) + v(on1)) / 2 - v(vcmo)
rq1 q1 cmfb1 {req / 2} noisy=0
bq2 q2 0 v = v(vbref) + (v(op2) + v(on2)) / 2 - v(vcmo)
rq2 q2 cmfb2 {req / 2} noisy=0
.option rshunt=1e10

.control
set num_threads=1
optran 1 1 1 0 0 0
op
noise v(op1, on1) vnin dec 20 1 100 1
setplot noise1

* OTA1's own flicker, referred to vnin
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
