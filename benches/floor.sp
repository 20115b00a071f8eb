Adaplex time-step floor: sequencer, bridges and drivers with the analog core idle
* ==============================================================================
* floor.sp : modulator deck with the analog core replaced by its loads
* ==============================================================================

.lib     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/drive.spice
.include $ROOT/spice/adaplex.spice
.temp 27

.param vdd      = 1.2
.param vddd     = 1.2
.param tclk     = {1/33.554432meg}
.param tframe   = {64*tclk}
.param trst     = 1u
.param tramp    = 200n
.param frames   = 8
.param tstop    = {trst + (frames + 2.5)*tframe}

* ------------------------------------------------------------------------------
* Analog core as its loads
* ------------------------------------------------------------------------------
* Each control line carries the gate capacitance of the switches it drives,
* taken from the leaf netlists as 13 fF/um^2 of gate area plus 0.6 fF/um of
* width. The comparator's latch output stays low, so every bit is -1.
.subckt int1 inp1 inn1 inp2 inn2 inp3 inn3 op on vrefp vrefn vcmi vcmo vbref ibias
+ sh shb she sheb ref1p ref1pb ref1n ref1nb ref2p ref2pb ref2n ref2nb ref3p ref3pb ref3n ref3nb
+ sel1 sel1b sel2 sel2b sel3 sel3b
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b pk1 pk1b pk2 pk2b pk3 pk3b
+ eq eqb rst1 rst1b rst2 rst2b rst3 rst3b phi1 phi1b phi2 phi2b chop chopb vdda vss
csh     sh     vss 1112f
cshb    shb    vss 1270f
cshe    she    vss  122f
cref1p  ref1p  vss   38f
cref1pb ref1pb vss   39f
cref1n  ref1n  vss   38f
cref1nb ref1nb vss   39f
cref2p  ref2p  vss   38f
cref2pb ref2pb vss   39f
cref2n  ref2n  vss   38f
cref2nb ref2nb vss   39f
cref3p  ref3p  vss   38f
cref3pb ref3pb vss   39f
cref3n  ref3n  vss   38f
cref3nb ref3nb vss   39f
csel1   sel1   vss  115f
csel1b  sel1b  vss   71f
csel2   sel2   vss  115f
csel2b  sel2b  vss   71f
csel3   sel3   vss  115f
csel3b  sel3b  vss   71f
cbs1    bs1    vss  115f
cbs2    bs2    vss  115f
cbs3    bs3    vss  115f
cbo1    bo1    vss  371f
cbo1b   bo1b   vss  423f
cbo2    bo2    vss  371f
cbo2b   bo2b   vss  423f
cbo3    bo3    vss  371f
cbo3b   bo3b   vss  423f
cpk1    pk1    vss  185f
cpk1b   pk1b   vss  212f
cpk2    pk2    vss  185f
cpk2b   pk2b   vss  212f
cpk3    pk3    vss  185f
cpk3b   pk3b   vss  212f
ceq     eq     vss  121f
ceqb    eqb    vss  106f
crst1   rst1   vss  206f
crst1b  rst1b  vss  212f
crst2   rst2   vss  206f
crst2b  rst2b  vss  212f
crst3   rst3   vss  206f
crst3b  rst3b  vss  212f
cphi1   phi1   vss    5f
cphi1b  phi1b  vss    5f
cphi2   phi2   vss    5f
cphi2b  phi2b  vss    5f
cchop   chop   vss  293f
cchopb  chopb  vss  293f
rop     op     vcmo 1k
ron     on     vcmo 1k
.ends int1

.subckt int2 v1p v1n op on vrefp vrefn vcmi vcmo vbref ibias
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb refp refpb refn refnb
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b pk1 pk1b pk2 pk2b pk3 pk3b
+ eq eqb rst1 rst1b rst2 rst2b rst3 rst3b vdda vss
cphi1   phi1   vss  283f
cphi1b  phi1b  vss  322f
cphi1e  phi1e  vss   20f
cphi2   phi2   vss   97f
cphi2b  phi2b  vss  110f
cphi2e  phi2e  vss   58f
crefp   refp   vss   20f
crefpb  refpb  vss   21f
crefn   refn   vss   20f
crefnb  refnb  vss   21f
cbs1    bs1    vss   58f
cbs2    bs2    vss   58f
cbs3    bs3    vss   58f
cbo1    bo1    vss  185f
cbo1b   bo1b   vss  212f
cbo2    bo2    vss  185f
cbo2b   bo2b   vss  212f
cbo3    bo3    vss  185f
cbo3b   bo3b   vss  212f
cpk1    pk1    vss  185f
cpk1b   pk1b   vss  212f
cpk2    pk2    vss  185f
cpk2b   pk2b   vss  212f
cpk3    pk3    vss  185f
cpk3b   pk3b   vss  212f
ceq     eq     vss  121f
ceqb    eqb    vss  106f
crst1   rst1   vss  206f
crst1b  rst1b  vss  212f
crst2   rst2   vss  206f
crst2b  rst2b  vss  212f
crst3   rst3   vss  206f
crst3b  rst3b  vss  212f
rop     op     vcmo 1k
ron     on     vcmo 1k
.ends int2

.subckt bias ibias1 ibias2 vbref vcmi vcmo vdda vss
rvcmi vdda vcmi 30k
rvcmi_low vcmi vss 10k
rvcmo vdda vcmo 10k
rvcmo_low vcmo vss 10k
rvbref vbref vss 10k
.ends bias

.subckt comparator ip in clk q qb vdda vss
cclk clk vss 16f
rq   q   vss 10k
rqb  qb  vdda 10k
.ends comparator

* ------------------------------------------------------------------------------
* Supplies, reference and clock as in the modulator deck
* ------------------------------------------------------------------------------
vdda  vdda 0 pwl(0 0 {tramp} {vdd})
vddd  vddd 0 pwl(0 0 {tramp} {vddd})
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
bclk  clk_src 0 v = {vddd/2}*(1 - tanh(52*sin(2*pi*time/tclk)))
rclk  clk_src clk 100
cclk  clk     0   5f
vrst  rst_n 0 pwl(0 0 {trst} 0 {trst+200p} {vddd})

xdut vdda vddd 0 clk rst_n vrefp vrefn 0 0 0 0 0 0
+    bit1 bit2 bit3 frame ovl1 ovl2 ovl3 adaplex
cbit1  bit1  0 20f
cbit2  bit2  0 20f
cbit3  bit3  0 20f
cframe frame 0 20f
covl1  ovl1  0 20f
covl2  ovl2  0 20f
covl3  ovl3  0 20f

.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Options of the modulator deck
* ------------------------------------------------------------------------------
.options method=gear reltol=1e-3

.control
set num_threads=1
set xtrtol=7
save v(frame)
tran 1n $&tstop 0 5n uic
let simulated_us = tstop*1e6
echo "simulated_us = $&simulated_us"
rusage all
inventory
.endc
.end
