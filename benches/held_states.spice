* ==============================================================================
* held_states.spice : both integrators with their switches held
* ==============================================================================

* The including deck sets state (0 phi2 transfer of channel 1, 1 phi1 with int2
* sampling OTA1, 2 tick 8 with only the banks connected), OTA1's chopper state
* chop (0 or 1) and the DC paths of the summing nodes (rsum1, rcf1, rsum2, rcf2)
* before this file.
.param ph2 = {state == 0 ? 1 : 0}
.param ph1 = {state == 1 ? 1 : 0}

* Averaged refresh of one CMFB capacitor (Cr 100 fF) at 2.097 MHz over
* three active slots of four.
.param req = {1 / (2.097152e6 * 0.75 * 100f)}


* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdda  vdda  0 dc {vdd} ac 0
vddd  vddd  0 {vddd}
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias

* The bias core also has a zero-current solution. Start the operating point
* from the running core so that the DC search does not settle there.
.nodeset v(xbias.ng) = 0.36 v(xbias.pg) = {vdd - 0.5}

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
* Switch levels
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
vchop   chop   0 {chop * vddd}
vchopb  chopb  0 {(1 - chop) * vddd}

* ------------------------------------------------------------------------------
* Integrator 1
* ------------------------------------------------------------------------------
xs1   inp1 inn1 a1p a1n vrefp vrefn vcmi sh shb she sheb ref1p ref1pb ref1n ref1nb vdda 0 sampler
xs2   inp2 inn2 a2p a2n vrefp vrefn vcmi sh shb she sheb ref2p ref2pb ref2n ref2nb vdda 0 sampler
xs3   inp3 inn3 a3p a3n vrefp vrefn vcmi sh shb she sheb ref3p ref3pb ref3n ref3nb vdda 0 sampler
xmux  a1p a1n a2p a2n a3p a3n sump1 sumn1 sel1 sel1b sel2 sel2b sel3 sel3b vdda 0 mux

xota1  gp1 gn1 opx1 onx1 cmfb1 ibias1 chop chopb vdda 0 ota
xcmfb1 op1 on1 cmfb1 vcmo vbref phi1 phi1b phi2 phi2b vdda 0 cmfb
xbank1 sumn1 sump1 op1 on1 bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+      pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst rstb rst rstb rst rstb vcmi vcmo vdda 0 int1_bank

* Differential source in series with OTA1's inputs, zero unless a deck sets it
vdin1p sumn1 gp1 dc 0 ac 0
vdin1n sump1 gn1 dc 0 ac 0

* ------------------------------------------------------------------------------
* Integrator 2, OTA1's load in phi1
* ------------------------------------------------------------------------------
xbank2 op1 on1 sump2 sumn2 op2 on2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+      refp refpb refn refnb bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+      pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst rstb rst rstb rst rstb vrefp vrefn vcmi vcmo vdda 0 int2_bank
xota2  sump2 sumn2 opx2 onx2 cmfb2 ibias2 vdda 0 ota2
xcmfb2 op2 on2 cmfb2 vcmo vbref phi1 phi1b phi2 phi2b vdda 0 cmfb

* The comparator is held in reset, since a latch has no operating point to
* linearise about while it decides.
vclk  clk 0 0
xcmp  op2 on2 clk q qb vdda 0 comparator

* ------------------------------------------------------------------------------
* Loop probes at the OTA outputs, zero unless a deck sets them
* ------------------------------------------------------------------------------
vpp1 opx1 op1 dc 0 ac 0
vpn1 onx1 on1 dc 0 ac 0
ipp1 0 opx1 dc 0 ac 0
ipn1 0 onx1 dc 0 ac 0
vpp2 opx2 op2 dc 0 ac 0
vpn2 onx2 on2 dc 0 ac 0
ipp2 0 opx2 dc 0 ac 0
ipn2 0 onx2 dc 0 ac 0

* ------------------------------------------------------------------------------
* Operating-point paths
* ------------------------------------------------------------------------------
* A held bank leaves the summing nodes with no DC path. OTA1's nodes return
* through rsum1 to vsum1, which vsum sets relative to vcmi, and rcf1 across
* each Cf1. OTA2's nodes return to vcmi through rsum2, with rcf2 across Cf2.
* These paths and the refresh resistors are noiseless, because in the running
* circuit the loop corrects their charge every sample.
vsum vsum1 vcmi dc 0
rbp1 sump1 vsum1 {rsum1} noisy=0
rbn1 sumn1 vsum1 {rsum1} noisy=0
rfp1 sump1 op1   {rcf1}  noisy=0
rfn1 sumn1 on1   {rcf1}  noisy=0
rbp2 sump2 vcmi  {rsum2} noisy=0
rbn2 sumn2 vcmi  {rsum2} noisy=0
rfp2 sump2 on2   {rcf2}  noisy=0
rfn2 sumn2 op2   {rcf2}  noisy=0

* The refresh moves Cr (v(op) - v(cmfb) - vcmo + vbref) from each output to
* cmfb in every active cycle. With the switches held, its average is this
* source behind req/2, which also sets the cmfb level for the operating point.
bq1 q1 0 v = v(vbref) + (v(op1) + v(on1)) / 2 - v(vcmo)
rq1 q1 cmfb1 {req / 2} noisy=0
bq2 q2 0 v = v(vbref) + (v(op2) + v(on2)) / 2 - v(vcmo)
rq2 q2 cmfb2 {req / 2} noisy=0

* Capacitor plates that a held state leaves floating get 10 Gohm to ground.
* Without them op fails and ngspice falls back to a transient that integrates
* the reference step onto the banks. rshunt is not used, because it also loads
* every device's internal nodes, so a per-finger OTA would leak more than the
* merged one. A path that stops reaching its node fails the witness below.
rfl_a1p   a1p          0 10g noisy=0
rfl_a1n   a1n          0 10g noisy=0
rfl_a2p   a2p          0 10g noisy=0
rfl_a2n   a2n          0 10g noisy=0
rfl_a3p   a3p          0 10g noisy=0
rfl_a3n   a3n          0 10g noisy=0
rfl_l1p   xs1.lpp      0 10g noisy=0
rfl_l1n   xs1.lpn      0 10g noisy=0
rfl_l2p   xs2.lpp      0 10g noisy=0
rfl_l2n   xs2.lpn      0 10g noisy=0
rfl_l3p   xs3.lpp      0 10g noisy=0
rfl_l3n   xs3.lpn      0 10g noisy=0
rfl_b11p  xbank1.s1p   0 10g noisy=0
rfl_b11n  xbank1.s1n   0 10g noisy=0
rfl_b12p  xbank1.s2p   0 10g noisy=0
rfl_b12n  xbank1.s2n   0 10g noisy=0
rfl_b13p  xbank1.s3p   0 10g noisy=0
rfl_b13n  xbank1.s3n   0 10g noisy=0
rfl_b21p  xbank2.s1p   0 10g noisy=0
rfl_b21n  xbank2.s1n   0 10g noisy=0
rfl_b22p  xbank2.s2p   0 10g noisy=0
rfl_b22n  xbank2.s2n   0 10g noisy=0
rfl_b23p  xbank2.s3p   0 10g noisy=0
rfl_b23n  xbank2.s3n   0 10g noisy=0
rfl_c2lp  xbank2.lp    0 10g noisy=0
rfl_c2ln  xbank2.ln    0 10g noisy=0
rfl_c2tp  xbank2.topp  0 10g noisy=0
rfl_c2tn  xbank2.topn  0 10g noisy=0
rfl_c2ra  xbank2.ra    0 10g noisy=0
rfl_c2rb  xbank2.rb    0 10g noisy=0
rfl_f1tp  xcmfb1.tp    0 10g noisy=0
rfl_f1tn  xcmfb1.tn    0 10g noisy=0
rfl_f1bp  xcmfb1.bp    0 10g noisy=0
rfl_f1bn  xcmfb1.bn    0 10g noisy=0
rfl_f2tp  xcmfb2.tp    0 10g noisy=0
rfl_f2tn  xcmfb2.tn    0 10g noisy=0
rfl_f2bp  xcmfb2.bp    0 10g noisy=0
rfl_f2bn  xcmfb2.bn    0 10g noisy=0

* ------------------------------------------------------------------------------
* Operating-point witness
* ------------------------------------------------------------------------------
* dcwit reaches 1 V only in a DC solution. A transient fallback leaves it near
* zero, because its time constant is 1000 s, so v(dcwit) > 0.99 marks a true
* operating point.
vdcwit dcsrc 0 1
rdcwit dcsrc dcwit 1meg
cdcwit dcwit 0 1m
