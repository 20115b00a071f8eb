* ==============================================================================
* int2.spice : integrator 2 with OTA2
* ==============================================================================

.subckt int2 v1p v1n op on vrefp vrefn vcmi vcmo vbref ibias
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb refp refpb refn refnb
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b pk1 pk1b pk2 pk2b pk3 pk3b
+ eq eqb rst1 rst1b rst2 rst2b rst3 rst3b vdda vss

xbank v1p v1n sump sumn op on phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+     refp refpb refn refnb bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+     pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst1 rst1b rst2 rst2b rst3 rst3b vrefp vrefn vcmi vcmo vdda vss int2_bank
xota  sump sumn op on cmfb ibias vdda vss ota2
xcmfb op on cmfb vcmo vbref phi1 phi1b phi2 phi2b vdda vss cmfb
.ends int2
