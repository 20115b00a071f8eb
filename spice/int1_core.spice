* ==============================================================================
* int1_core.spice : drawn core of integrator 1
* ==============================================================================

* The p-side summing node drives OTA1's negative input, so op - on rises with
* the charge that the p-side plates deliver.
.subckt int1_core sump sumn op on vcmi vcmo vbref ibias phi1 phi1b phi2 phi2b
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b pk1 pk1b pk2 pk2b pk3 pk3b
+ eq eqb rst1 rst1b rst2 rst2b rst3 rst3b chop chopb vdda vss
xota  sumn sump op on cmfb ibias chop chopb vdda vss ota
xcmfb op on cmfb vcmo vbref phi1 phi1b phi2 phi2b vdda vss cmfb
xbank sumn sump op on bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b
+     pk1 pk1b pk2 pk2b pk3 pk3b eq eqb rst1 rst1b rst2 rst2b rst3 rst3b vcmi vcmo vdda vss int1_bank
.ends int1_core
