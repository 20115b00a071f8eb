Adaplex switch on-resistance over each switch's voltage range
* ==============================================================================
* switch_ron.sp : on-resistance of every leaf switch
* ==============================================================================

* Each leaf instance has the switches under test on and all others off. A
* test current of plus and minus itest enters one port, runs through a chain
* of one to three closed switches and leaves at the level source. A switch's
* resistance is the change of the voltage across it, read on the inner nets,
* over 2 itest, so leakage and the shunts below cancel. itest is kept small
* so that a weak switch is read at its level and not across a wide step.
.param itest = 100n

* Plates behind open switches have no DC path but their off-state leakage,
* which almost vanishes at slow and cold. 10 Gohm at every node gives them
* one, and the rppd resistors of the bias cell need it too.
.option rshunt = 1e10

* ------------------------------------------------------------------------------
* Supplies, gate levels and sweep
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  hi   0 {vddd}
vlo   lo   0 0
vlev  lev  0 0.5
vsign sign 0 1

* ------------------------------------------------------------------------------
* Bias cell for the levels of vcmi, vcmo and vbref
* ------------------------------------------------------------------------------
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias
rl1   ibias1 0 30k
rl2   ibias2 0 90k

* The bias core also has a zero-current solution. Start the operating point
* from the running core so that the DC search does not settle there.
.nodeset v(xbias.ng) = 0.36 v(xbias.pg) = {vdd - 0.5}

* dcwit reaches 1 V only in a DC solution
vdcwit dcsrc 0 1
rdcwit dcsrc dcwit 1meg
cdcwit dcwit 0 1m

* ------------------------------------------------------------------------------
* Sampler: sh, she and refp on, then sh and refn on
* ------------------------------------------------------------------------------
* inp inn sump sumn vrefp vrefn vcmi, then sh she refp refn with complements
xs1 s1_inp s1_inn s1_sump s1_sumn lev lev lev
+   hi lo  hi lo  hi lo  lo hi  vdda 0 sampler
xs2 s2_inp s2_inn lev lev lev lev lev
+   hi lo  lo hi  lo hi  hi lo  vdda 0 sampler

gs1ip 0 s1_inp  sign 0 {itest}
gs1in 0 s1_inn  sign 0 {itest}
gs1sp 0 s1_sump sign 0 {itest}
gs1sn 0 s1_sumn sign 0 {itest}
gs2ip 0 s2_inp  sign 0 {itest}
gs2in 0 s2_inn  sign 0 {itest}

* ------------------------------------------------------------------------------
* Mux: every select on, each input a separate path to the held outputs
* ------------------------------------------------------------------------------
xm m_a1p m_a1n m_a2p m_a2n m_a3p m_a3n lev lev
+  hi lo  hi lo  hi lo  vdda 0 mux

gma1p 0 m_a1p sign 0 {itest}
gma1n 0 m_a1n sign 0 {itest}
gma2p 0 m_a2p sign 0 {itest}
gma2n 0 m_a2n sign 0 {itest}
gma3p 0 m_a3p sign 0 {itest}
gma3n 0 m_a3n sign 0 {itest}

* ------------------------------------------------------------------------------
* CMFB: phi1 and phi2 on
* ------------------------------------------------------------------------------
* The two bottom plates lie in parallel between cmfb and vbref, so each of
* their switches carries half of the test current.
xc c_op c_on c_cmfb lev lev  hi lo  hi lo  vdda 0 cmfb

gcop   0 c_op   sign 0 {itest}
gcon   0 c_on   sign 0 {itest}
gccmfb 0 c_cmfb sign 0 {itest}

* ------------------------------------------------------------------------------
* Integrator 1 banks
* ------------------------------------------------------------------------------
* Reset instances close one bank's summing and output sides with rst, park
* instances one bank's output side with its park switch, and the last one eq.
* A bank's reset switches need their own instance because the three reset
* lines are driven together here, and the park switches lie in parallel
* with them.
* ip in op on, bs1..3 bo1..3 pk1..3 eq rst1..3 with complements, vcmi vcmo
xa1 a1_ip a1_in a1_op a1_on
+   hi lo  lo hi  lo hi   hi lo  lo hi  lo hi   lo hi  lo hi  lo hi   lo hi  hi lo  hi lo  hi lo
+   lev lev vdda 0 int1_bank
xa2 a2_ip a2_in a2_op a2_on
+   lo hi  hi lo  lo hi   lo hi  hi lo  lo hi   lo hi  lo hi  lo hi   lo hi  hi lo  hi lo  hi lo
+   lev lev vdda 0 int1_bank
xa3 a3_ip a3_in a3_op a3_on
+   lo hi  lo hi  hi lo   lo hi  lo hi  hi lo   lo hi  lo hi  lo hi   lo hi  hi lo  hi lo  hi lo
+   lev lev vdda 0 int1_bank
xa4 lev lev a4_op a4_on
+   lo hi  lo hi  lo hi   hi lo  lo hi  lo hi   hi lo  lo hi  lo hi   lo hi  lo hi  lo hi  lo hi
+   lev lev vdda 0 int1_bank
xa5 lev lev a5_op a5_on
+   lo hi  lo hi  lo hi   lo hi  hi lo  lo hi   lo hi  hi lo  lo hi   lo hi  lo hi  lo hi  lo hi
+   lev lev vdda 0 int1_bank
xa6 lev lev a6_op a6_on
+   lo hi  lo hi  lo hi   lo hi  lo hi  hi lo   lo hi  lo hi  hi lo   lo hi  lo hi  lo hi  lo hi
+   lev lev vdda 0 int1_bank
xa7 a7_ip lev a7_op lev
+   lo hi  lo hi  lo hi   lo hi  lo hi  lo hi   lo hi  lo hi  lo hi   hi lo  lo hi  lo hi  lo hi
+   lev lev vdda 0 int1_bank

ga1ip 0 a1_ip sign 0 {itest}
ga1in 0 a1_in sign 0 {itest}
ga1op 0 a1_op sign 0 {itest}
ga1on 0 a1_on sign 0 {itest}
ga2ip 0 a2_ip sign 0 {itest}
ga2in 0 a2_in sign 0 {itest}
ga2op 0 a2_op sign 0 {itest}
ga2on 0 a2_on sign 0 {itest}
ga3ip 0 a3_ip sign 0 {itest}
ga3in 0 a3_in sign 0 {itest}
ga3op 0 a3_op sign 0 {itest}
ga3on 0 a3_on sign 0 {itest}
ga4op 0 a4_op sign 0 {itest}
ga4on 0 a4_on sign 0 {itest}
ga5op 0 a5_op sign 0 {itest}
ga5on 0 a5_on sign 0 {itest}
ga6op 0 a6_op sign 0 {itest}
ga6on 0 a6_on sign 0 {itest}
ga7ip 0 a7_ip sign 0 {itest}
ga7op 0 a7_op sign 0 {itest}

* ------------------------------------------------------------------------------
* Integrator 2 banks, input and reference switches
* ------------------------------------------------------------------------------
* The banks are tested as in integrator 1. The reference paths ride on the
* first two reset instances (refp, then refn, each with phi1) and the input
* and top-plate paths on the first park instance.
* v1p v1n ip in op on, phi1 phi1e phi2 phi2e refp refn, bs1..3 bo1..3 pk1..3
* eq rst1..3 with complements, vrefp vrefn vcmi vcmo
xb1 lev lev b1_ip b1_in b1_op b1_on
+   hi lo  lo hi  lo hi  lo hi  hi lo  lo hi
+   hi lo  lo hi  lo hi   hi lo  lo hi  lo hi   lo hi  lo hi  lo hi   lo hi  hi lo  hi lo  hi lo
+   b1_vrefp lev lev lev vdda 0 int2_bank
xb2 lev lev b2_ip b2_in b2_op b2_on
+   hi lo  lo hi  lo hi  lo hi  lo hi  hi lo
+   lo hi  hi lo  lo hi   lo hi  hi lo  lo hi   lo hi  lo hi  lo hi   lo hi  hi lo  hi lo  hi lo
+   b2_vrefp lev lev lev vdda 0 int2_bank
xb3 lev lev b3_ip b3_in b3_op b3_on
+   lo hi  lo hi  lo hi  lo hi  lo hi  lo hi
+   lo hi  lo hi  hi lo   lo hi  lo hi  hi lo   lo hi  lo hi  lo hi   lo hi  hi lo  hi lo  hi lo
+   lev lev lev lev vdda 0 int2_bank
xb4 b4_v1p lev b4_ip b4_in b4_op b4_on
+   hi lo  hi lo  hi lo  hi lo  lo hi  lo hi
+   lo hi  lo hi  lo hi   hi lo  lo hi  lo hi   hi lo  lo hi  lo hi   lo hi  lo hi  lo hi  lo hi
+   lev lev lev lev vdda 0 int2_bank
xb5 lev lev lev lev b5_op b5_on
+   lo hi  lo hi  lo hi  lo hi  lo hi  lo hi
+   lo hi  lo hi  lo hi   lo hi  hi lo  lo hi   lo hi  hi lo  lo hi   lo hi  lo hi  lo hi  lo hi
+   lev lev lev lev vdda 0 int2_bank
xb6 lev lev lev lev b6_op b6_on
+   lo hi  lo hi  lo hi  lo hi  lo hi  lo hi
+   lo hi  lo hi  lo hi   lo hi  lo hi  hi lo   lo hi  lo hi  hi lo   lo hi  lo hi  lo hi  lo hi
+   lev lev lev lev vdda 0 int2_bank
xb7 lev lev b7_ip lev b7_op lev
+   lo hi  lo hi  lo hi  lo hi  lo hi  lo hi
+   lo hi  lo hi  lo hi   lo hi  lo hi  lo hi   lo hi  lo hi  lo hi   hi lo  lo hi  lo hi  lo hi
+   lev lev lev lev vdda 0 int2_bank

gb1ip 0 b1_ip    sign 0 {itest}
gb1in 0 b1_in    sign 0 {itest}
gb1op 0 b1_op    sign 0 {itest}
gb1on 0 b1_on    sign 0 {itest}
gb1rp 0 b1_vrefp sign 0 {itest}
gb2ip 0 b2_ip    sign 0 {itest}
gb2in 0 b2_in    sign 0 {itest}
gb2op 0 b2_op    sign 0 {itest}
gb2on 0 b2_on    sign 0 {itest}
gb2rp 0 b2_vrefp sign 0 {itest}
gb3ip 0 b3_ip    sign 0 {itest}
gb3in 0 b3_in    sign 0 {itest}
gb3op 0 b3_op    sign 0 {itest}
gb3on 0 b3_on    sign 0 {itest}
gb4v1 0 b4_v1p   sign 0 {itest}
gb4ip 0 b4_ip    sign 0 {itest}
gb4in 0 b4_in    sign 0 {itest}
gb4op 0 b4_op    sign 0 {itest}
gb4on 0 b4_on    sign 0 {itest}
gb5op 0 b5_op    sign 0 {itest}
gb5on 0 b5_on    sign 0 {itest}
gb6op 0 b6_op    sign 0 {itest}
gb6on 0 b6_on    sign 0 {itest}
gb7ip 0 b7_ip    sign 0 {itest}
gb7op 0 b7_op    sign 0 {itest}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Voltage ranges (V)
* ------------------------------------------------------------------------------
* A switch between two signal nodes is judged over the signal's range, and a
* switch that ties a plate to a fixed level over 50 mV about that level. The
* CMFB's bottom plates see vbref and the cmfb node, which sits some 40 mV
* above it, so they get 0.1 V about vbref. The levels of the bias cell are
* set after its operating point.
let lo_sum  = 0.15
let hi_sum  = 0.45
let lo_in   = 0.35
let hi_in   = 0.85
let lo_out  = 0.25
let hi_out  = 0.83
let lo_refp = 0.80
let hi_refp = 0.90
let lo_refn = 0.30
let hi_refn = 0.40
let lo_ref  = 0.35
let hi_ref  = 0.85

* ------------------------------------------------------------------------------
* Classes and budgets (ohm), the Cs1 path at 1 kohm
* ------------------------------------------------------------------------------
set classes = ( sampler_input sampler_bottom sampler_ref mux )
set classes = ( $classes int1_sum int1_out int1_park int1_reset int1_eq )
set classes = ( $classes int2_input int2_top int2_ref )
set classes = ( $classes int2_sum int2_out int2_park int2_reset int2_eq )
set classes = ( $classes cmfb_top cmfb_bottom )
foreach cls $classes
  let budget_$cls = 2000
  let worst_$cls = 0
end
foreach cls sampler_input sampler_bottom sampler_ref mux
  let budget_$cls = 1000
end

* ------------------------------------------------------------------------------
* Switches: name, class, the nets on both sides, range, share of the current
* ------------------------------------------------------------------------------
set sw = ( )
set sw = ( $sw sampler.sh_p         sampler_input   s1_inp    xs1.lpp     in    1 )
set sw = ( $sw sampler.sh_n         sampler_input   s1_inn    xs1.lpn     in    1 )
set sw = ( $sw sampler.she_p        sampler_bottom  s1_sump   lev         cmi   1 )
set sw = ( $sw sampler.she_n        sampler_bottom  s1_sumn   lev         cmi   1 )
set sw = ( $sw sampler.refp_p       sampler_ref     xs1.lpp   lev         refp  1 )
set sw = ( $sw sampler.refp_n       sampler_ref     xs1.lpn   lev         refn  1 )
set sw = ( $sw sampler.refn_p       sampler_ref     xs2.lpp   lev         refn  1 )
set sw = ( $sw sampler.refn_n       sampler_ref     xs2.lpn   lev         refp  1 )

set sw = ( $sw mux.sel1_p           mux             m_a1p     lev         sum   1 )
set sw = ( $sw mux.sel1_n           mux             m_a1n     lev         sum   1 )
set sw = ( $sw mux.sel2_p           mux             m_a2p     lev         sum   1 )
set sw = ( $sw mux.sel2_n           mux             m_a2n     lev         sum   1 )
set sw = ( $sw mux.sel3_p           mux             m_a3p     lev         sum   1 )
set sw = ( $sw mux.sel3_n           mux             m_a3n     lev         sum   1 )

set sw = ( $sw cmfb.phi2_p          cmfb_top        c_op      xc.tp       out   1 )
set sw = ( $sw cmfb.phi1_p          cmfb_top        xc.tp     lev         cmo   1 )
set sw = ( $sw cmfb.phi2_n          cmfb_top        c_on      xc.tn       out   1 )
set sw = ( $sw cmfb.phi1_n          cmfb_top        xc.tn     lev         cmo   1 )
set sw = ( $sw cmfb.phi2_bp         cmfb_bottom     c_cmfb    xc.bp       bref  2 )
set sw = ( $sw cmfb.phi1_bp         cmfb_bottom     xc.bp     lev         bref  2 )
set sw = ( $sw cmfb.phi2_bn         cmfb_bottom     c_cmfb    xc.bn       bref  2 )
set sw = ( $sw cmfb.phi1_bn         cmfb_bottom     xc.bn     lev         bref  2 )

foreach bank 1 2 3
  let park = $bank + 3
  set pk = $&park
  set sw = ( $sw int1_bank.bs{$bank}_p int1_sum   a{$bank}_ip xa{$bank}.s{$bank}p sum 1 )
  set sw = ( $sw int1_bank.bs{$bank}_n int1_sum   a{$bank}_in xa{$bank}.s{$bank}n sum 1 )
  set sw = ( $sw int1_bank.rs{$bank}_p int1_reset xa{$bank}.s{$bank}p lev cmi 1 )
  set sw = ( $sw int1_bank.rs{$bank}_n int1_reset xa{$bank}.s{$bank}n lev cmi 1 )
  set sw = ( $sw int1_bank.bo{$bank}_p int1_out   a{$bank}_on xa{$bank}.o{$bank}p out 1 )
  set sw = ( $sw int1_bank.bo{$bank}_n int1_out   a{$bank}_op xa{$bank}.o{$bank}n out 1 )
  set sw = ( $sw int1_bank.ro{$bank}_p int1_reset xa{$bank}.o{$bank}p lev cmo 1 )
  set sw = ( $sw int1_bank.ro{$bank}_n int1_reset xa{$bank}.o{$bank}n lev cmo 1 )
  set sw = ( $sw int1_bank.pk{$bank}_p int1_park  xa{$pk}.o{$bank}p   lev cmo 1 )
  set sw = ( $sw int1_bank.pk{$bank}_n int1_park  xa{$pk}.o{$bank}n   lev cmo 1 )
end
set sw = ( $sw int1_bank.eq_in      int1_eq         a7_ip     lev         sum   1 )
set sw = ( $sw int1_bank.eq_out     int1_eq         a7_op     lev         out   1 )

foreach bank 1 2 3
  let park = $bank + 3
  set pk = $&park
  set sw = ( $sw int2_bank.bs{$bank}_p int2_sum   b{$bank}_ip xb{$bank}.s{$bank}p sum 1 )
  set sw = ( $sw int2_bank.bs{$bank}_n int2_sum   b{$bank}_in xb{$bank}.s{$bank}n sum 1 )
  set sw = ( $sw int2_bank.rs{$bank}_p int2_reset xb{$bank}.s{$bank}p lev cmi 1 )
  set sw = ( $sw int2_bank.rs{$bank}_n int2_reset xb{$bank}.s{$bank}n lev cmi 1 )
  set sw = ( $sw int2_bank.bo{$bank}_p int2_out   b{$bank}_on xb{$bank}.o{$bank}p out 1 )
  set sw = ( $sw int2_bank.bo{$bank}_n int2_out   b{$bank}_op xb{$bank}.o{$bank}n out 1 )
  set sw = ( $sw int2_bank.ro{$bank}_p int2_reset xb{$bank}.o{$bank}p lev cmo 1 )
  set sw = ( $sw int2_bank.ro{$bank}_n int2_reset xb{$bank}.o{$bank}n lev cmo 1 )
  set sw = ( $sw int2_bank.pk{$bank}_p int2_park  xb{$pk}.o{$bank}p   lev cmo 1 )
  set sw = ( $sw int2_bank.pk{$bank}_n int2_park  xb{$pk}.o{$bank}n   lev cmo 1 )
end
set sw = ( $sw int2_bank.eq_in      int2_eq         b7_ip     lev         sum   1 )
set sw = ( $sw int2_bank.eq_out     int2_eq         b7_op     lev         out   1 )
set sw = ( $sw int2_bank.phi1_p     int2_input      b4_v1p    xb4.lp      out   1 )
set sw = ( $sw int2_bank.phi2       int2_input      xb4.lp    xb4.ln      out   1 )
set sw = ( $sw int2_bank.phi1_n     int2_input      xb4.ln    lev         out   1 )
set sw = ( $sw int2_bank.phi2e_p    int2_top        b4_ip     xb4.topp    sum   1 )
set sw = ( $sw int2_bank.phi1e_p    int2_top        xb4.topp  lev         cmi   1 )
set sw = ( $sw int2_bank.phi2e_n    int2_top        b4_in     xb4.topn    sum   1 )
set sw = ( $sw int2_bank.phi1e_n    int2_top        xb4.topn  lev         cmi   1 )
set sw = ( $sw int2_bank.refp_a     int2_ref        b1_vrefp  xb1.ra      refp  1 )
set sw = ( $sw int2_bank.phi1_ref   int2_ref        xb1.ra    xb1.rb      ref   1 )
set sw = ( $sw int2_bank.refp_b     int2_ref        xb1.rb    lev         refn  1 )
set sw = ( $sw int2_bank.refn_b     int2_ref        b2_vrefp  xb2.rb      refp  1 )
set sw = ( $sw int2_bank.refn_a     int2_ref        xb2.ra    lev         refn  1 )

* ------------------------------------------------------------------------------
* Operating point of the bias cell
* ------------------------------------------------------------------------------
* Vectors made after an analysis belong to its plot, so the levels that the
* sweep needs are carried over as variables.
let fail = 1e12
let itest = @gs1ip[gain]
op
echo "dc_op $&v(dcwit) vbref $&v(vbref) vcmi $&v(vcmi) vcmo $&v(vcmo)"
set vcmi_op  = $&v(vcmi)
set vcmo_op  = $&v(vcmo)
set vbref_op = $&v(vbref)
set bias_ok = 1
if v(dcwit) < 0.99
  set bias_ok = 0
end
if v(vbref) < 0.25
  set bias_ok = 0
end
if v(vbref) > 0.8
  set bias_ok = 0
end

* ------------------------------------------------------------------------------
* Sweep, minus itest first and then plus
* ------------------------------------------------------------------------------
* An aborted sweep leaves an empty plot, so the check stays at 0 unless the
* point count can be read and is complete.
set sweep_ok = 0
dc vlev 0.15 0.9 10m vsign -1 1 2
let points = length(v(lev))
if points = 152
  set sweep_ok = 1
else
  echo "error: the sweep is not complete"
end
if $sweep_ok = 1
  let level = v(lev)[76, 151]
end

* Without the bias the ranges about its levels are empty, so their
* switches fail.
let lo_cmi  = $vcmi_op - 50m
let hi_cmi  = $vcmi_op + 50m
let lo_cmo  = $vcmo_op - 50m
let hi_cmo  = $vcmo_op + 50m
let lo_bref = $vbref_op - 0.1
let hi_bref = $vbref_op + 0.1
if $bias_ok = 0
  foreach range cmi cmo bref
    let lo_$range = 10
    let hi_$range = 10
  end
  echo "error: no DC operating point of the bias cell"
end

* ------------------------------------------------------------------------------
* Worst resistance of each switch within its range
* ------------------------------------------------------------------------------
let k = 0
while k lt $#sw
  let i = k + 1
  set name = $sw[$&i]
  let i = k + 2
  set cls = $sw[$&i]
  let i = k + 3
  set node_a = $sw[$&i]
  let i = k + 4
  set node_b = $sw[$&i]
  let i = k + 5
  set range = $sw[$&i]
  let i = k + 6
  set share = $sw[$&i]
  let k = k + 6

  let lo = lo_$range
  let hi = hi_$range
  let budget = budget_$cls
  let worst = fail
  let at = 0
  if $sweep_ok = 1
    let across = v($node_a) - v($node_b)
    let r = $share * (across[76, 151] - across[0, 75]) / (2 * itest)
    let inside = (level ge lo - 1m) and (level le hi + 1m)
    let worst = vecmax(r * inside)
    let at = vecmax(level * inside * (r ge worst))
    if vecmin(r * inside + fail * (1 - inside)) <= 0
      let worst = fail
    end
    if vecmax(inside) < 1
      let worst = fail
    end
  end
  if worst >= fail
    let at = 0
  end
  let worst = floor(worst + 0.5)
  set verdict = ok
  if worst > budget
    set verdict = over
  end
  echo "switch $name $cls range $&lo to $&hi V worst $&worst ohm at $&at V budget $&budget $verdict"
  let previous = worst_$cls
  let worst_$cls = (previous + worst + abs(previous - worst)) / 2
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let ron_cs1_path_ohm = 0
let ron_other_ohm = 0
foreach cls $classes
  let w = worst_$cls
  echo "ron_{$cls}_ohm = $&w"
  if budget_$cls < 1500
    let ron_cs1_path_ohm = (ron_cs1_path_ohm + w + abs(ron_cs1_path_ohm - w)) / 2
  else
    let ron_other_ohm = (ron_other_ohm + w + abs(ron_other_ohm - w)) / 2
  end
end
echo "ron_cs1_path_ohm = $&ron_cs1_path_ohm"
echo "ron_other_ohm = $&ron_other_ohm"
.endc

.end
