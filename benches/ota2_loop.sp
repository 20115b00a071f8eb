Adaplex OTA2 differential and common-mode loop gain in integrator 2
* ==============================================================================
* ota2_loop.sp : OTA2 loop margins, Tian probe, three switch states
* ==============================================================================

* State 0 is the phi2 transfer of channel 1 with Cs2 and Cr2 at OTA2's
* summing node, state 1 is phi1 with Cs2 sampling OTA1, state 2 is tick 8
* with only the banks connected.
.param state = 0
.param ph2   = {state == 0 ? 1 : 0}
.param ph1   = {state == 1 ? 1 : 0}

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
* Integrator 1, the source of Cs2
* ------------------------------------------------------------------------------
xs1   inp1 inn1 a1p a1n vrefp vrefn vcmi sh shb she sheb ref1p ref1pb ref1n ref1nb vdda 0 sampler
xs2   inp2 inn2 a2p a2n vrefp vrefn vcmi sh shb she sheb ref2p ref2pb ref2n ref2nb vdda 0 sampler
xs3   inp3 inn3 a3p a3n vrefp vrefn vcmi sh shb she sheb ref3p ref3pb ref3n ref3nb vdda 0 sampler
xmux  a1p a1n a2p a2n a3p a3n sump1 sumn1 sel1 sel1b sel2 sel2b sel3 sel3b vdda 0 mux

xota1  sumn1 sump1 opx1 onx1 cmfb1 ibias1 vdda 0 ota
xcmfb1 op1 on1 cmfb1 vcmo vbref phi1 phi1b phi2 phi2b vdda 0 cmfb
xbank1 sumn1 sump1 op1 on1 bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+      pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst rstb vcmi vcmo vdda 0 int1_bank

* ------------------------------------------------------------------------------
* Integrator 2
* ------------------------------------------------------------------------------
xbank2 op1 on1 sump2 sumn2 op2 on2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+      refp refpb refn refnb bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+      pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst rstb vrefp vrefn vcmi vcmo vdda 0 int2_bank
xota2  sump2 sumn2 opx2 onx2 cmfb2 ibias2 vdda 0 ota
xcmfb2 op2 on2 cmfb2 vcmo vbref phi1 phi1b phi2 phi2b vdda 0 cmfb

* The comparator is held in reset, since a latch has no operating point to
* linearise about while it decides.
vclk  clk 0 0
xcmp  op2 on2 clk q qb vdda 0 comparator

* ------------------------------------------------------------------------------
* Loop probes at the OTA outputs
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
* The summing nodes have no DC path and carry about 1 nA of gate and switch
* leakage. 10 M to vcmi and 100 M across each Cf set the operating point within
* some 10 mV and give a DC gain of 10 for offsets. Their corners lie below
* 1 kHz, four decades under the crossovers.
rbp1 sump1 vcmi 10meg
rbn1 sumn1 vcmi 10meg
rfp1 sump1 op1  100meg
rfn1 sumn1 on1  100meg
rbp2 sump2 vcmi 10meg
rbn2 sumn2 vcmi 10meg
rfp2 sump2 on2  100meg
rfn2 sumn2 op2  100meg

* The refresh moves Cr (v(op) - v(cmfb) - vcmo + vbref) from each output to
* cmfb in every active cycle. With the switches held, its average is this
* source behind req/2, which also sets the cmfb level for the operating point.
bq1 q1 0 v = v(vbref) + (v(op1) + v(on1)) / 2 - v(vcmo)
rq1 q1 cmfb1 {req / 2}
bq2 q2 0 v = v(vbref) + (v(op2) + v(on2)) / 2 - v(vcmo)
rq2 q2 cmfb2 {req / 2}

.control
set num_threads=1
set pm_all = 180
set cm_all = 180

foreach st 0 1 2
  alterparam state = $st
  reset

  op
  let ocm = (v(op2) + v(on2)) / 2
  let ocm_error = abs(ocm - v(vcmo))
  let offset = abs(v(op2) - v(on2))
  set bias_ok = 1
  if ocm_error > 0.15
    set bias_ok = 0
  end
  if offset > 0.1
    set bias_ok = 0
  end
  set ocm = "$&ocm"

  * Differential loop, voltage then current injection
  alter vpp2 acmag = 1
  alter vpn2 acmag = 1
  alter vpn2 acphase = 180
  ac dec 10 1k 3g
  let tv = -(v(opx2) - v(onx2)) / (v(op2) - v(on2))
  set p_dv = $curplot
  alter vpp2 acmag = 0
  alter vpn2 acmag = 0
  alter ipp2 acmag = 1
  alter ipn2 acmag = 1
  alter ipn2 acphase = 180
  ac dec 10 1k 3g
  let id = (i(vpp2) - i(vpn2)) / 2
  let ti = -(id - 1) / id
  let t = ({$p_dv}.tv * ti - 1) / ({$p_dv}.tv + ti + 2)
  set p_dt = $curplot

  * Common-mode loop, same probes in phase
  alter ipp2 acmag = 0
  alter ipn2 acmag = 0
  alter ipn2 acphase = 0
  alter vpp2 acmag = 1
  alter vpn2 acmag = 1
  alter vpn2 acphase = 0
  ac dec 10 1k 3g
  let tv = -(v(opx2) + v(onx2)) / (v(op2) + v(on2))
  set p_cv = $curplot
  alter vpp2 acmag = 0
  alter vpn2 acmag = 0
  alter ipp2 acmag = 1
  alter ipn2 acmag = 1
  ac dec 10 1k 3g
  let ic = (i(vpp2) + i(vpn2)) / 2
  let ti = -(ic - 1) / ic
  let t = ({$p_cv}.tv * ti - 1) / ({$p_cv}.tv + ti + 2)
  set p_ct = $curplot
  alter ipp2 acmag = 0
  alter ipn2 acmag = 0

  * Margin at the first 0 dB crossing, 0 when there is none
  foreach mode 0 1
    if $mode = 0
      setplot $p_dt
    else
      setplot $p_ct
    end
    let tm = abs(t)
    let ph = 180 / pi * cph(t)
    let n = length(tm)
    let k = 0
    let pm = 0
    let fu = 0
    let found = 0
    let tm0 = tm[0]
    if tm[0] > 1
      while k < n - 1
        if found = 0
          if tm[k + 1] < 1
            let x = log10(tm[k]) / (log10(tm[k]) - log10(tm[k + 1]))
            let pm = 180 + ph[k] + x * (ph[k + 1] - ph[k])
            let fu = frequency[k] * (frequency[k + 1] / frequency[k]) ^ x
            let found = 1
          end
        end
        let k = k + 1
      end
    end
    if $bias_ok = 0
      let pm = 0
    end
    echo "state $st mode $mode ocm $ocm loop_gain_1k $&tm0 crossover_hz $&fu margin_deg $&pm"
    if $mode = 0
      if pm < $pm_all
        set pm_all = "$&pm"
      end
    else
      if pm < $cm_all
        set cm_all = "$&pm"
      end
    end
  end
end

echo "pm_deg = $pm_all"
echo "cm_pm_deg = $cm_all"
.endc

.end
