Adaplex OTA1 supply rejection in integrator 1
* ==============================================================================
* ota1_psrr.sp : OTA1 differential supply rejection, phi2 transfer
* ==============================================================================

.param ph2   = 1
.param ph1   = 0

* Averaged refresh of one CMFB capacitor (Cr 100 fF) at 2.097 MHz over
* three active slots of four.
.param req   = {1 / (2.097152e6 * 0.75 * 100f)}

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdda  vdda  0 dc {vdd} ac 0
vddd  vddd  0 {vddd}
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias

vrp   vrp   0 dc 0.85 ac 0
vrn   vrn   0 dc 0.35 ac 0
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

* Differential test source in series with OTA1's inputs
vtp   tp1 sumn1 dc 0 ac 0
vtn   tn1 sump1 dc 0 ac 0
xota1  tp1 tn1 op1 on1 cmfb1 ibias1 vdda 0 ota
xcmfb1 op1 on1 cmfb1 vcmo vbref phi1 phi1b phi2 phi2b vdda 0 cmfb
xbank1 sumn1 sump1 op1 on1 bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+      pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst rstb vcmi vcmo vdda 0 int1_bank

* ------------------------------------------------------------------------------
* Integrator 2, OTA1's load in phi1
* ------------------------------------------------------------------------------
xbank2 op1 on1 sump2 sumn2 op2 on2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+      refp refpb refn refnb bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+      pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst rstb vrefp vrefn vcmi vcmo vdda 0 int2_bank
xota2  sump2 sumn2 op2 on2 cmfb2 ibias2 vdda 0 ota
xcmfb2 op2 on2 cmfb2 vcmo vbref phi1 phi1b phi2 phi2b vdda 0 cmfb

* The comparator is held in reset.
vclk  clk 0 0
xcmp  op2 on2 clk q qb vdda 0 comparator

* ------------------------------------------------------------------------------
* Operating-point paths
* ------------------------------------------------------------------------------
* The summing nodes have no DC path of their own. 470 k to vcmi stands for Cs1
* sampling against vcmi once a frame (1 / (524288 Hz x 4 pF)), and 4.7 M across
* each Cf holds OTA1's offset gain to 11. Below some 100 Hz these resistors, not
* the capacitors, close the loop: at 10 Hz the noise gain is about 11 where Cf
* alone would give 1.3, so OTA1's loop gain there is some 18 dB lower than in a
* held phase, and a current into a summing node sees 470 k in place of the
* impedance of Cf. The two outputs scale alike, so their ratio stays OTA1's own.
* rshunt adds 10 Gohm from every node to ground, which lets ngspice's op
* converge on the nodes that only off switches define.
rbp1 sump1 vcmi 470k
rbn1 sumn1 vcmi 470k
rfp1 sump1 op1  4.7meg
rfn1 sumn1 on1  4.7meg
rbp2 sump2 vcmi 10meg
rbn2 sumn2 vcmi 10meg
rfp2 sump2 on2  100meg
rfn2 sumn2 op2  100meg
.option rshunt=1e10

* The refresh moves Cr (v(op) - v(cmfb) - vcmo + vbref) from each output to
* cmfb in every active cycle. With the switches held, its average is this
* source behind req/2, which also sets the cmfb level for the operating point.
bq1 q1 0 v = v(vbref) + (v(op1) + v(on1)) / 2 - v(vcmo)
rq1 q1 cmfb1 {req / 2}
bq2 q2 0 v = v(vbref) + (v(op2) + v(on2)) / 2 - v(vcmo)
rq2 q2 cmfb2 {req / 2}

.control
set num_threads=1

* Operating point from op alone. A step size of 0 turns off the transient
* fallback, so an op that does not converge ends the run in an error.
optran 1 1 1 0 0 0
op
let ocm_error = abs((v(op1) + v(on1)) / 2 - v(vcmo))
let offset = abs(v(op1) - v(on1))
* The summing common mode sits a tenth of the way from vcmi to vcmo
let sum_level = v(vcmi) + (v(vcmo) - v(vcmi)) * 470k / (470k + 4.7meg)
let sum_error = abs((v(sump1) + v(sumn1)) / 2 - sum_level)
set bias_ok = 1
if ocm_error > 0.15
  set bias_ok = 0
end
if offset > 0.1
  set bias_ok = 0
end
if sum_error > 0.02
  set bias_ok = 0
end
set offset = "$&offset"
set sum_error = "$&sum_error"
set ocm_error = "$&ocm_error"

* Differential source in series with the inputs, then ripple on vdda
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
ac dec 10 10 100k
let gin = abs(v(op1) - v(on1))
set p_in = $curplot
alter vtp acmag = 0
alter vtn acmag = 0
alter vdda acmag = 1
ac dec 10 10 100k
let gsup = abs(v(op1) - v(on1))
let ratio = {$p_in}.gin / gsup
let psrr = 20 * log10(vecmin(ratio))
let gin_top = {$p_in}.gin[40]

* A dead or misbiased integrator fails the row. Above 10 kHz the capacitors
* set the noise gain near (Cf1 + Cs1 + Cp) / Cf1.
if $bias_ok = 0
  let psrr = 0
end
if gin_top < 1.1
  let psrr = 0
end
if gin_top > 2.5
  let psrr = 0
end
echo "noise gain at 100 kHz $&gin_top, offset $offset, output common-mode error $ocm_error, summing error $sum_error"
echo "psrr_db = $&psrr"
.endc

.end
