Adaplex integrator step, carry-over and retention over one frame
* ==============================================================================
* char_carry.sp : integrator 1 step, carry-over and bank retention
* ==============================================================================

.include $ROOT/spice/drive.spice
.include $ROOT/spice/int1_core.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

* One reset slot with the inputs sampled, then frame A and frame B's first
* nine ticks. Channel 1 takes bit up (+1) or down (-1) in both integrators;
* channel 2 takes +1 and channel 3 -1, so OTA1 swings some 0.25 V either way
* while bank 1 is held. Runs with opposite bits are compared so that offsets
* cancel. Frame A starts at tick 16.
.param tk       = {1/33.554432meg}
.param edge     = 200p
.param bit      = 1
.param up       = {bit > 0 ? 1 : 0}
.param down     = {1 - up}
.param rsource  = 25k
.param rref     = 100
.param vbref_ic = 0.4
.param chop     = 0
.csparam t_stop = {88.95*tk}

* The SC CMFB has no DC path. Its capacitors start at their steady charge
* (outputs at vcmo, the CMFB node at vbref, which the control block reads from
* the bias leaf first), because from zero it needs some 17 refresh cycles.
* 1 Tohm at every node gives the rest of the floating plates an operating
* point and moves a held bank by some 1e-7 of its state over the run.
.option rshunt = 1e12
.nodeset v(xbias.ng) = 0.36 v(xbias.pg) = {vdd - 0.5}
.ic v(op1) = {vdd/2} v(on1) = {vdd/2} v(op2) = {vdd/2} v(on2) = {vdd/2}
.ic v(xint1.xcore.cmfb) = {vbref_ic} v(xint2.cmfb) = {vbref_ic}
.ic v(xint1.xcore.xcmfb.tp) = {vdd/2} v(xint1.xcore.xcmfb.tn) = {vdd/2}
.ic v(xint1.xcore.xcmfb.bp) = {vbref_ic} v(xint1.xcore.xcmfb.bn) = {vbref_ic}
.ic v(xint2.xcmfb.tp) = {vdd/2} v(xint2.xcmfb.tn) = {vdd/2}
.ic v(xint2.xcmfb.bp) = {vbref_ic} v(xint2.xcmfb.bn) = {vbref_ic}

* ------------------------------------------------------------------------------
* Supplies, reference and inputs
* ------------------------------------------------------------------------------
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vrefp vrefp_src 0 0.85
vrefn vrefn_src 0 0.35
rrefp vrefp_src vrefp {rref}
rrefn vrefn_src vrefn {rref}

* Channels 1 and 3 at +1 FS, channel 2 at -1 FS
vhi   hi 0 0.85
vlo   lo 0 0.35
rinp1 hi inp1 {rsource}
rinn1 lo inn1 {rsource}
rinp2 lo inp2 {rsource}
rinn2 hi inn2 {rsource}
rinp3 hi inp3 {rsource}
rinn3 lo inn3 {rsource}

* dcwit reaches 1 V only in a DC solution.
vdcwit dcsrc 0 1
rdcwit dcsrc dcwit 1meg
cdcwit dcwit 0 1m

* ------------------------------------------------------------------------------
* Control lines through the kit drivers
* ------------------------------------------------------------------------------
vcrst c_rst 0 pwl(
+ 0 {vddd}
+ {16*tk} {vddd}
+ {16*tk+edge} {0})
vceq c_eq 0 pwl(
+ 0 {vddd}
+ {17.5*tk} {vddd}
+ {17.5*tk+edge} {0}
+ {32.5*tk} {0}
+ {32.5*tk+edge} {vddd}
+ {33.5*tk} {vddd}
+ {33.5*tk+edge} {0}
+ {48.5*tk} {0}
+ {48.5*tk+edge} {vddd}
+ {49.5*tk} {vddd}
+ {49.5*tk+edge} {0}
+ {80.5*tk} {0}
+ {80.5*tk+edge} {vddd}
+ {81.5*tk} {vddd}
+ {81.5*tk+edge} {0})
vcbo1 c_bo1 0 pwl(
+ 0 {0}
+ {17*tk} {0}
+ {17*tk+edge} {vddd}
+ {32.5*tk} {vddd}
+ {32.5*tk+edge} {0}
+ {81*tk} {0}
+ {81*tk+edge} {vddd}
+ {99*tk} {vddd}
+ {99*tk+edge} {0})
vcbs1 c_bs1 0 pwl(
+ 0 {vddd}
+ {16*tk} {vddd}
+ {16*tk+edge} {0}
+ {18*tk} {0}
+ {18*tk+edge} {vddd}
+ {32*tk} {vddd}
+ {32*tk+edge} {0}
+ {82*tk} {0}
+ {82*tk+edge} {vddd}
+ {99*tk} {vddd}
+ {99*tk+edge} {0})
vcsel1 c_sel1 0 pwl(
+ 0 {0}
+ {25*tk} {0}
+ {25*tk+edge} {vddd}
+ {31.5*tk} {vddd}
+ {31.5*tk+edge} {0})
vcbo2 c_bo2 0 pwl(
+ 0 {0}
+ {33*tk} {0}
+ {33*tk+edge} {vddd}
+ {48.5*tk} {vddd}
+ {48.5*tk+edge} {0})
vcbs2 c_bs2 0 pwl(
+ 0 {vddd}
+ {16*tk} {vddd}
+ {16*tk+edge} {0}
+ {34*tk} {0}
+ {34*tk+edge} {vddd}
+ {48*tk} {vddd}
+ {48*tk+edge} {0})
vcsel2 c_sel2 0 pwl(
+ 0 {0}
+ {41*tk} {0}
+ {41*tk+edge} {vddd}
+ {47.5*tk} {vddd}
+ {47.5*tk+edge} {0})
vcbo3 c_bo3 0 pwl(
+ 0 {0}
+ {49*tk} {0}
+ {49*tk+edge} {vddd}
+ {80.5*tk} {vddd}
+ {80.5*tk+edge} {0})
vcbs3 c_bs3 0 pwl(
+ 0 {vddd}
+ {16*tk} {vddd}
+ {16*tk+edge} {0}
+ {50*tk} {0}
+ {50*tk+edge} {vddd}
+ {80*tk} {vddd}
+ {80*tk+edge} {0})
vcsel3 c_sel3 0 pwl(
+ 0 {0}
+ {57*tk} {0}
+ {57*tk+edge} {vddd}
+ {63.5*tk} {vddd}
+ {63.5*tk+edge} {0})
vcphi1 c_phi1 0 pwl(
+ 0 {0}
+ {19*tk} {0}
+ {19*tk+edge} {vddd}
+ {24*tk} {vddd}
+ {24*tk+edge} {0}
+ {35*tk} {0}
+ {35*tk+edge} {vddd}
+ {40*tk} {vddd}
+ {40*tk+edge} {0}
+ {51*tk} {0}
+ {51*tk+edge} {vddd}
+ {56*tk} {vddd}
+ {56*tk+edge} {0}
+ {83*tk} {0}
+ {83*tk+edge} {vddd}
+ {88*tk} {vddd}
+ {88*tk+edge} {0})
vcphi1e c_phi1e 0 pwl(
+ 0 {0}
+ {19*tk} {0}
+ {19*tk+edge} {vddd}
+ {23.5*tk} {vddd}
+ {23.5*tk+edge} {0}
+ {35*tk} {0}
+ {35*tk+edge} {vddd}
+ {39.5*tk} {vddd}
+ {39.5*tk+edge} {0}
+ {51*tk} {0}
+ {51*tk+edge} {vddd}
+ {55.5*tk} {vddd}
+ {55.5*tk+edge} {0}
+ {83*tk} {0}
+ {83*tk+edge} {vddd}
+ {87.5*tk} {vddd}
+ {87.5*tk+edge} {0})
vcphi2 c_phi2 0 pwl(
+ 0 {0}
+ {25*tk} {0}
+ {25*tk+edge} {vddd}
+ {32*tk} {vddd}
+ {32*tk+edge} {0}
+ {41*tk} {0}
+ {41*tk+edge} {vddd}
+ {48*tk} {vddd}
+ {48*tk+edge} {0}
+ {57*tk} {0}
+ {57*tk+edge} {vddd}
+ {64*tk} {vddd}
+ {64*tk+edge} {0})
vcphi2e c_phi2e 0 pwl(
+ 0 {0}
+ {25*tk} {0}
+ {25*tk+edge} {vddd}
+ {31.5*tk} {vddd}
+ {31.5*tk+edge} {0}
+ {41*tk} {0}
+ {41*tk+edge} {vddd}
+ {47.5*tk} {vddd}
+ {47.5*tk+edge} {0}
+ {57*tk} {0}
+ {57*tk+edge} {vddd}
+ {63.5*tk} {vddd}
+ {63.5*tk+edge} {0})
vcsh c_sh 0 pwl(
+ 0 {vddd}
+ {14*tk} {vddd}
+ {14*tk+edge} {0})
vcshe c_she 0 pwl(
+ 0 {vddd}
+ {13.5*tk} {vddd}
+ {13.5*tk+edge} {0})
vcref1p c_ref1p 0 pwl(
+ 0 0
+ {25*tk} 0
+ {25*tk+edge} {vddd*up}
+ {32*tk} {vddd*up}
+ {32*tk+edge} 0)
vcref1n c_ref1n 0 pwl(
+ 0 0
+ {25*tk} 0
+ {25*tk+edge} {vddd*down}
+ {32*tk} {vddd*down}
+ {32*tk+edge} 0)
vcref2p c_ref2p 0 pwl(
+ 0 0
+ {41*tk} 0
+ {41*tk+edge} {vddd}
+ {48*tk} {vddd}
+ {48*tk+edge} 0)
vcref3n c_ref3n 0 pwl(
+ 0 0
+ {57*tk} 0
+ {57*tk+edge} {vddd}
+ {64*tk} {vddd}
+ {64*tk+edge} 0)
vcrefp c_refp 0 pwl(
+ 0 0
+ {25*tk} 0
+ {25*tk+edge} {vddd*up}
+ {32*tk} {vddd*up}
+ {32*tk+edge} 0
+ {41*tk} 0
+ {41*tk+edge} {vddd}
+ {48*tk} {vddd}
+ {48*tk+edge} 0)
vcrefn c_refn 0 pwl(
+ 0 0
+ {25*tk} 0
+ {25*tk+edge} {vddd*down}
+ {32*tk} {vddd*down}
+ {32*tk+edge} 0
+ {57*tk} 0
+ {57*tk+edge} {vddd}
+ {64*tk} {vddd}
+ {64*tk+edge} 0)
vlow  c_low 0 0
vchop c_chop 0 {chop * vddd}

* Lines with no edge in the run share tie_lo.
xdrst  c_rst  rst  rstb  vddd 0 adaplex_drive
xdeq   c_eq   eq   eqb   vddd 0 adaplex_drive
xdbo1  c_bo1  bo1  bo1b  vddd 0 adaplex_drive
xdbo2  c_bo2  bo2  bo2b  vddd 0 adaplex_drive
xdbo3  c_bo3  bo3  bo3b  vddd 0 adaplex_drive
xdbs1  c_bs1  bs1  bs1b  vddd 0 adaplex_drive
xdbs2  c_bs2  bs2  bs2b  vddd 0 adaplex_drive
xdbs3  c_bs3  bs3  bs3b  vddd 0 adaplex_drive
xdsel1 c_sel1 sel1 sel1b vddd 0 adaplex_drive
xdsel2 c_sel2 sel2 sel2b vddd 0 adaplex_drive
xdsel3 c_sel3 sel3 sel3b vddd 0 adaplex_drive
xdphi1 c_phi1 phi1 phi1b vddd 0 adaplex_drive
xdphi1e c_phi1e phi1e phi1eb vddd 0 adaplex_drive
xdphi2 c_phi2 phi2 phi2b vddd 0 adaplex_drive
xdphi2e c_phi2e phi2e phi2eb vddd 0 adaplex_drive
xdsh   c_sh   sh   shb   vddd 0 adaplex_drive
xdshe  c_she  she  sheb  vddd 0 adaplex_drive
xdr1p  c_ref1p ref1p ref1pb vddd 0 adaplex_drive
xdr1n  c_ref1n ref1n ref1nb vddd 0 adaplex_drive
xdr2p  c_ref2p ref2p ref2pb vddd 0 adaplex_drive
xdr3n  c_ref3n ref3n ref3nb vddd 0 adaplex_drive
xdrefp c_refp refp refpb vddd 0 adaplex_drive
xdrefn c_refn refn refnb vddd 0 adaplex_drive
xdlow  c_low  tie_lo tie_lob vddd 0 adaplex_drive
xdchop c_chop chop   chopb   vddd 0 adaplex_drive

* ------------------------------------------------------------------------------
* Both integrators and the comparator as OTA2's load
* ------------------------------------------------------------------------------
xbias ibias1 ibias2 vbref vcmi vcmo vdda 0 bias

xint1 inp1 inn1 inp2 inn2 inp3 inn3 op1 on1 vrefp vrefn vcmi vcmo vbref ibias1
+ sh shb she sheb ref1p ref1pb ref1n ref1nb ref2p ref2pb tie_lo tie_lob tie_lo tie_lob ref3n ref3nb
+ sel1 sel1b sel2 sel2b sel3 sel3b
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b bo1b bo1 bo2b bo2 bo3b bo3
+ eq eqb rst rstb rst rstb rst rstb phi1 phi1b phi2 phi2b chop chopb vdda 0 int1

xint2 op1 on1 op2 on2 vrefp vrefn vcmi vcmo vbref ibias2
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb refp refpb refn refnb
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b bo1b bo1 bo2b bo2 bo3b bo3
+ eq eqb rst rstb rst rstb rst rstb vdda 0 int2

xcmp op2 on2 tie_lo q qb vdda 0 comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Bias level for the CMFB's starting charge
save v(vbref)
tran 10p 20p
let vb = v(vbref)[0]
alterparam vbref_ic = $&vb
destroy all

* Opposite bits of channel 1
foreach level 1 -1
  alterparam bit = $level
  reset
  save v(op1) v(on1) v(op2) v(on2) v(vrefp) v(vrefn) v(dcwit)
  tran 1n $&t_stop 0 2n
  if $level > 0
    wrdata char_carry_up.dat v(op1) v(on1) v(op2) v(on2) v(vrefp) v(vrefn) v(dcwit)
  else
    wrdata char_carry_down.dat v(op1) v(on1) v(op2) v(on2) v(vrefp) v(vrefn) v(dcwit)
  end
  destroy all
end
.endc

.end
