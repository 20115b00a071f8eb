* ==============================================================================
* adaplex.spice : Adaplex top level with sequencer and switch drivers
* ==============================================================================

.subckt adaplex vdda vddd vss clk rst_n vrefp vrefn inp1 inn1 inp2 inn2 inp3 inn3
+ bit1 bit2 bit3 frame ovl1 ovl2 ovl3 params: drive_delay=0

* ------------------------------------------------------------------------------
* Sequencer through d_cosim
* ------------------------------------------------------------------------------
aclock  [clk rst_n q] [d_clk d_rst_n d_cmp] seq_in
asequencer [d_clk d_rst_n d_cmp]
+ [d_sh d_she d_ref1p d_ref1n d_ref2p d_ref2n d_ref3p d_ref3n d_sel1 d_sel2 d_sel3
+  d_bs1 d_bs2 d_bs3 d_bo1 d_bo2 d_bo3 d_pk1 d_pk2 d_pk3 d_eq d_rst
+  d_phi1 d_phi1e d_phi2 d_phi2e d_refp d_refn d_cmp_clk d_bit1 d_bit2 d_bit3 d_frame
+  d_chop d_rst1 d_rst2 d_rst3 d_ovl1 d_ovl2 d_ovl3] seq
* The park outputs (d_pk1..3) are the complements of d_bo1..3 and are left
* unbridged, because each bank's bo driver already gives both polarities. The
* common reset d_rst is left unbridged too, because each bank has its own.
aoutputs [d_sh d_she d_ref1p d_ref1n d_ref2p d_ref2n d_ref3p d_ref3n d_sel1 d_sel2 d_sel3
+  d_bs1 d_bs2 d_bs3 d_bo1 d_bo2 d_bo3 d_eq d_rst1 d_rst2 d_rst3
+  d_phi1 d_phi1e d_phi2 d_phi2e d_refp d_refn d_cmp_clk d_bit1 d_bit2 d_bit3 d_frame
+  d_ovl1 d_ovl2 d_ovl3 d_chop]
+ [s_sh s_she s_ref1p s_ref1n s_ref2p s_ref2n s_ref3p s_ref3n s_sel1 s_sel2 s_sel3
+  s_bs1 s_bs2 s_bs3 s_bo1 s_bo2 s_bo3 s_eq s_rst1 s_rst2 s_rst3
+  s_phi1 s_phi1e s_phi2 s_phi2e s_refp s_refn s_cmp_clk s_bit1 s_bit2 s_bit3 s_frame
+  s_ovl1 s_ovl2 s_ovl3 s_chop] seq_out

.model seq_in  adc_bridge (in_low = {0.3*vddd} in_high = {0.7*vddd} rise_delay = 10p fall_delay = 10p)
* drive_delay is a robustness knob for benches, 0 in the product: the bridge's
* edge lasts 200 ps plus twice the delay, so every driver's input crosses
* mid-supply drive_delay later and each switch line moves by that much.
.model seq_out dac_bridge (out_low = 0 out_high = {vddd} out_undef = {vddd/2}
+                          input_load = 1f t_rise = {200p + 2*drive_delay}
+                          t_fall = {200p + 2*drive_delay})
.model seq d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq.vvp"]

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
xdsh    s_sh    sh    shb    vddd vss adaplex_drive
xdshe   s_she   she   sheb   vddd vss adaplex_drive
xdr1p   s_ref1p ref1p ref1pb vddd vss adaplex_drive
xdr1n   s_ref1n ref1n ref1nb vddd vss adaplex_drive
xdr2p   s_ref2p ref2p ref2pb vddd vss adaplex_drive
xdr2n   s_ref2n ref2n ref2nb vddd vss adaplex_drive
xdr3p   s_ref3p ref3p ref3pb vddd vss adaplex_drive
xdr3n   s_ref3n ref3n ref3nb vddd vss adaplex_drive
xdsel1  s_sel1  sel1  sel1b  vddd vss adaplex_drive
xdsel2  s_sel2  sel2  sel2b  vddd vss adaplex_drive
xdsel3  s_sel3  sel3  sel3b  vddd vss adaplex_drive
xdbs1   s_bs1   bs1   bs1b   vddd vss adaplex_drive
xdbs2   s_bs2   bs2   bs2b   vddd vss adaplex_drive
xdbs3   s_bs3   bs3   bs3b   vddd vss adaplex_drive
xdbo1   s_bo1   bo1   bo1b   vddd vss adaplex_drive
xdbo2   s_bo2   bo2   bo2b   vddd vss adaplex_drive
xdbo3   s_bo3   bo3   bo3b   vddd vss adaplex_drive
xdeq    s_eq    eq    eqb    vddd vss adaplex_drive
xdrst1  s_rst1  rst1  rst1b  vddd vss adaplex_drive
xdrst2  s_rst2  rst2  rst2b  vddd vss adaplex_drive
xdrst3  s_rst3  rst3  rst3b  vddd vss adaplex_drive
xdphi1  s_phi1  phi1  phi1b  vddd vss adaplex_drive
xdphi1e s_phi1e phi1e phi1eb vddd vss adaplex_drive
xdphi2  s_phi2  phi2  phi2b  vddd vss adaplex_drive
xdphi2e s_phi2e phi2e phi2eb vddd vss adaplex_drive
xdrefp  s_refp  refp  refpb  vddd vss adaplex_drive
xdrefn  s_refn  refn  refnb  vddd vss adaplex_drive
xdchop  s_chop  chop  chopb  vddd vss adaplex_drive
xdcmp   cmp_clk s_cmp_clk vddd vss sg13g2_buf_4
xdbit1  bit1  s_bit1  vddd vss sg13g2_buf_2
xdbit2  bit2  s_bit2  vddd vss sg13g2_buf_2
xdbit3  bit3  s_bit3  vddd vss sg13g2_buf_2
xdframe frame s_frame vddd vss sg13g2_buf_2
xdovl1  ovl1  s_ovl1  vddd vss sg13g2_buf_2
xdovl2  ovl2  s_ovl2  vddd vss sg13g2_buf_2
xdovl3  ovl3  s_ovl3  vddd vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
xbias ibias1 ibias2 vbref vcmi vcmo vdda vss bias

xint1 inp1 inn1 inp2 inn2 inp3 inn3 op1 on1 vrefp vrefn vcmi vcmo vbref ibias1
+ sh shb she sheb ref1p ref1pb ref1n ref1nb ref2p ref2pb ref2n ref2nb ref3p ref3pb ref3n ref3nb
+ sel1 sel1b sel2 sel2b sel3 sel3b
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b bo1b bo1 bo2b bo2 bo3b bo3
+ eq eqb rst1 rst1b rst2 rst2b rst3 rst3b phi1 phi1b phi2 phi2b chop chopb vdda vss int1

xint2 op1 on1 op2 on2 vrefp vrefn vcmi vcmo vbref ibias2
+ phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb refp refpb refn refnb
+ bs1 bs1b bs2 bs2b bs3 bs3b bo1 bo1b bo2 bo2b bo3 bo3b bo1b bo1 bo2b bo2 bo3b bo3
+ eq eqb rst1 rst1b rst2 rst2b rst3 rst3b vdda vss int2

xcomparator op2 on2 cmp_clk q qb vdda vss comparator
.ends adaplex
