* ==============================================================================
* int1.spice : integrator 1 with samplers, mux and OTA1
* ==============================================================================

* The p-side plates reach OTA1's inverting input, so op - on rises with
* inp - inn and falls when the bit selects vrefp.
.subckt int1 inp1 inn1 inp2 inn2 inp3 inn3 op on vrefp vrefn vcmi vcmo vbref ibias
+ sh shb she sheb ref1p ref1pb ref1n ref1nb ref2p ref2pb ref2n ref2nb ref3p ref3pb ref3n ref3nb
+ sel1 sel1b sel2 sel2b sel3 sel3b
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b pk1 pk1b pk2 pk2b pk3 pk3b
+ eq eqb rst1 rst1b rst2 rst2b rst3 rst3b phi1 phi1b phi2 phi2b chop chopb vdda vss

* ------------------------------------------------------------------------------
* Samplers and mux
* ------------------------------------------------------------------------------
xsampler1 inp1 inn1 a1p a1n vrefp vrefn vcmi sh shb she sheb ref1p ref1pb ref1n ref1nb vdda vss sampler
xsampler2 inp2 inn2 a2p a2n vrefp vrefn vcmi sh shb she sheb ref2p ref2pb ref2n ref2nb vdda vss sampler
xsampler3 inp3 inn3 a3p a3n vrefp vrefn vcmi sh shb she sheb ref3p ref3pb ref3n ref3nb vdda vss sampler
xmux      a1p a1n a2p a2n a3p a3n sump sumn sel1 sel1b sel2 sel2b sel3 sel3b vdda vss mux

* ------------------------------------------------------------------------------
* Drawn core: OTA1, CMFB and banks
* ------------------------------------------------------------------------------
xcore sump sumn op on vcmi vcmo vbref ibias phi1 phi1b phi2 phi2b
+     bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b pk1 pk1b pk2 pk2b pk3 pk3b
+     eq eqb rst1 rst1b rst2 rst2b rst3 rst3b chop chopb vdda vss int1_core

* ------------------------------------------------------------------------------
* Wires between the core's leaves
* ------------------------------------------------------------------------------
* The drawn leaves bring their own wiring from extraction. These are the
* assembly's wires between them, from the int1_core extraction at tt less the
* leaves' own.
xwsump sump vss cparasitic C=31f
xwsumn sumn vss cparasitic C=31f
xwop   op   vss cparasitic C=68f
xwon   on   vss cparasitic C=66f
.ends int1
