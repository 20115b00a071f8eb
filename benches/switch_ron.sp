Adaplex switch on-resistance of the leaf cells
* ==============================================================================
* switch_ron.sp : worst on-resistance of every switch over its range
* ==============================================================================

.param dv = 10m

* Every path runs from xd (x + dv) to x through one to three closed switches,
* and the capacitors are open at DC. A switch's resistance is the voltage
* across it, read on the inner nets, over the path current.

* ------------------------------------------------------------------------------
* Supplies and sweep
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vx   x    0 0.5
vd   xd   x {dv}

* ------------------------------------------------------------------------------
* Sampler: sh, she and refp on, then sh and refn on
* ------------------------------------------------------------------------------
vs1ip s1_inp xd 0
vs1in s1_inn xd 0
vs1sp s1_sump xd 0
vs1sn s1_sumn xd 0
xs1 s1_inp s1_inn s1_sump s1_sumn x x x vdda 0 vdda 0 vdda 0 0 vdda vdda 0 sampler

vs2ip s2_inp xd 0
vs2in s2_inn xd 0
xs2 s2_inp s2_inn x x x x x vdda 0 0 vdda 0 vdda vdda 0 vdda 0 sampler

* ------------------------------------------------------------------------------
* Mux: one select at a time
* ------------------------------------------------------------------------------
vm1p m1_ap xd 0
vm1n m1_an xd 0
xm1 m1_ap m1_an x x x x x x vdda 0 0 vdda 0 vdda vdda 0 mux

vm2p m2_ap xd 0
vm2n m2_an xd 0
xm2 x x m2_ap m2_an x x x x 0 vdda vdda 0 0 vdda vdda 0 mux

vm3p m3_ap xd 0
vm3n m3_an xd 0
xm3 x x x x m3_ap m3_an x x 0 vdda 0 vdda vdda 0 vdda 0 mux

* ------------------------------------------------------------------------------
* Int1 bank: bank with reset, bank with park, equalise
* ------------------------------------------------------------------------------
vi1a1ip i1a1_ip xd 0
vi1a1in i1a1_in xd 0
vi1a1op i1a1_op xd 0
vi1a1on i1a1_on xd 0
xi1a1 i1a1_ip i1a1_in i1a1_op i1a1_on vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 x x vdda 0 int1_bank

vi1a2ip i1a2_ip xd 0
vi1a2in i1a2_in xd 0
vi1a2op i1a2_op xd 0
vi1a2on i1a2_on xd 0
xi1a2 i1a2_ip i1a2_in i1a2_op i1a2_on 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 x x vdda 0 int1_bank

vi1a3ip i1a3_ip xd 0
vi1a3in i1a3_in xd 0
vi1a3op i1a3_op xd 0
vi1a3on i1a3_on xd 0
xi1a3 i1a3_ip i1a3_in i1a3_op i1a3_on 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 x x vdda 0 int1_bank

vi1b1op i1b1_op xd 0
vi1b1on i1b1_on xd 0
xi1b1 x x i1b1_op i1b1_on 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda x x vdda 0 int1_bank

vi1b2op i1b2_op xd 0
vi1b2on i1b2_on xd 0
xi1b2 x x i1b2_op i1b2_on 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda x x vdda 0 int1_bank

vi1b3op i1b3_op xd 0
vi1b3on i1b3_on xd 0
xi1b3 x x i1b3_op i1b3_on 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda x x vdda 0 int1_bank

vi1eip i1e_ip xd 0
vi1eop i1e_op xd 0
xi1e i1e_ip x i1e_op x 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda x x vdda 0 int1_bank

* ------------------------------------------------------------------------------
* Int2 bank: the same bank paths
* ------------------------------------------------------------------------------
vi2a1ip i2a1_ip xd 0
vi2a1in i2a1_in xd 0
vi2a1op i2a1_op xd 0
vi2a1on i2a1_on xd 0
xi2a1 x x i2a1_ip i2a1_in i2a1_op i2a1_on 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 x x x x vdda 0 int2_bank

vi2a2ip i2a2_ip xd 0
vi2a2in i2a2_in xd 0
vi2a2op i2a2_op xd 0
vi2a2on i2a2_on xd 0
xi2a2 x x i2a2_ip i2a2_in i2a2_op i2a2_on 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 x x x x vdda 0 int2_bank

vi2a3ip i2a3_ip xd 0
vi2a3in i2a3_in xd 0
vi2a3op i2a3_op xd 0
vi2a3on i2a3_on xd 0
xi2a3 x x i2a3_ip i2a3_in i2a3_op i2a3_on 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 x x x x vdda 0 int2_bank

vi2b1op i2b1_op xd 0
vi2b1on i2b1_on xd 0
xi2b1 x x x x i2b1_op i2b1_on 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda x x x x vdda 0 int2_bank

vi2b2op i2b2_op xd 0
vi2b2on i2b2_on xd 0
xi2b2 x x x x i2b2_op i2b2_on 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda x x x x vdda 0 int2_bank

vi2b3op i2b3_op xd 0
vi2b3on i2b3_on xd 0
xi2b3 x x x x i2b3_op i2b3_on 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda vdda 0 0 vdda 0 vdda x x x x vdda 0 int2_bank

vi2eip i2e_ip xd 0
vi2eop i2e_op xd 0
xi2e x x i2e_ip x i2e_op x 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda x x x x vdda 0 int2_bank

* ------------------------------------------------------------------------------
* Int2 input and reference paths
* ------------------------------------------------------------------------------
vc1v1p c1_v1p xd 0
vc1ip c1_ip xd 0
vc1in c1_in xd 0
vc1rp c1_vrefp xd 0
xc1 c1_v1p x c1_ip c1_in x x vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda c1_vrefp x x x vdda 0 int2_bank

vc2rp c2_vrefp xd 0
xc2 x x x x x x vdda 0 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda c2_vrefp x x x vdda 0 int2_bank

.control
set num_threads=1
option reltol=1e-6 vntol=1e-12 abstol=1e-18
dc vx 0.1 0.95 2.5m

* switched node ranges
let out_in  = (v(x) lt 0.45) or (v(x) gt 0.75)
let out_cmi = (v(x) lt 0.27) or (v(x) gt 0.33)
let out_cmo = (v(x) lt 0.54) or (v(x) gt 0.66)
let out_sum = (v(x) lt 0.12) or (v(x) gt 0.45)
let out_out = (v(x) lt 0.25) or (v(x) gt 0.83)
let out_rp  = (v(x) lt 0.80) or (v(x) gt 0.90)
let out_rn  = (v(x) lt 0.30) or (v(x) gt 0.40)
let out_ref = (v(x) lt 0.35) or (v(x) gt 0.85)

* worst resistance per switch
let r_shp     = 1/vecmin(-i(vs1ip)/(v(s1_inp)-v(xs1.lpp)) + 1e3*out_in)
let r_shn     = 1/vecmin(-i(vs1in)/(v(s1_inn)-v(xs1.lpn)) + 1e3*out_in)
let r_shep    = 1/vecmin(-i(vs1sp)/(v(s1_sump)-v(x)) + 1e3*out_cmi)
let r_shen    = 1/vecmin(-i(vs1sn)/(v(s1_sumn)-v(x)) + 1e3*out_cmi)
let r_rpp     = 1/vecmin(-i(vs1ip)/(v(xs1.lpp)-v(x)) + 1e3*out_rp)
let r_rpn     = 1/vecmin(-i(vs1in)/(v(xs1.lpn)-v(x)) + 1e3*out_rn)
let r_rnp     = 1/vecmin(-i(vs2ip)/(v(xs2.lpp)-v(x)) + 1e3*out_rn)
let r_rnn     = 1/vecmin(-i(vs2in)/(v(xs2.lpn)-v(x)) + 1e3*out_rp)

let r_mux1p   = 1/vecmin(-i(vm1p)/(v(m1_ap)-v(x)) + 1e3*out_sum)
let r_mux1n   = 1/vecmin(-i(vm1n)/(v(m1_an)-v(x)) + 1e3*out_sum)
let r_mux2p   = 1/vecmin(-i(vm2p)/(v(m2_ap)-v(x)) + 1e3*out_sum)
let r_mux2n   = 1/vecmin(-i(vm2n)/(v(m2_an)-v(x)) + 1e3*out_sum)
let r_mux3p   = 1/vecmin(-i(vm3p)/(v(m3_ap)-v(x)) + 1e3*out_sum)
let r_mux3n   = 1/vecmin(-i(vm3n)/(v(m3_an)-v(x)) + 1e3*out_sum)

let r_i1bs1p  = 1/vecmin(-i(vi1a1ip)/(v(i1a1_ip)-v(xi1a1.s1p)) + 1e3*out_sum)
let r_i1bs1n  = 1/vecmin(-i(vi1a1in)/(v(i1a1_in)-v(xi1a1.s1n)) + 1e3*out_sum)
let r_i1bo1p  = 1/vecmin(-i(vi1a1on)/(v(i1a1_on)-v(xi1a1.o1p)) + 1e3*out_out)
let r_i1bo1n  = 1/vecmin(-i(vi1a1op)/(v(i1a1_op)-v(xi1a1.o1n)) + 1e3*out_out)
let r_i1rs1p  = 1/vecmin(-i(vi1a1ip)/(v(xi1a1.s1p)-v(x)) + 1e3*out_cmi)
let r_i1rs1n  = 1/vecmin(-i(vi1a1in)/(v(xi1a1.s1n)-v(x)) + 1e3*out_cmi)
let r_i1ro1p  = 1/vecmin(-i(vi1a1on)/(v(xi1a1.o1p)-v(x)) + 1e3*out_cmo)
let r_i1ro1n  = 1/vecmin(-i(vi1a1op)/(v(xi1a1.o1n)-v(x)) + 1e3*out_cmo)
let r_i1pk1p  = 1/vecmin(-i(vi1b1on)/(v(xi1b1.o1p)-v(x)) + 1e3*out_cmo)
let r_i1pk1n  = 1/vecmin(-i(vi1b1op)/(v(xi1b1.o1n)-v(x)) + 1e3*out_cmo)
let r_i1bs2p  = 1/vecmin(-i(vi1a2ip)/(v(i1a2_ip)-v(xi1a2.s2p)) + 1e3*out_sum)
let r_i1bs2n  = 1/vecmin(-i(vi1a2in)/(v(i1a2_in)-v(xi1a2.s2n)) + 1e3*out_sum)
let r_i1bo2p  = 1/vecmin(-i(vi1a2on)/(v(i1a2_on)-v(xi1a2.o2p)) + 1e3*out_out)
let r_i1bo2n  = 1/vecmin(-i(vi1a2op)/(v(i1a2_op)-v(xi1a2.o2n)) + 1e3*out_out)
let r_i1rs2p  = 1/vecmin(-i(vi1a2ip)/(v(xi1a2.s2p)-v(x)) + 1e3*out_cmi)
let r_i1rs2n  = 1/vecmin(-i(vi1a2in)/(v(xi1a2.s2n)-v(x)) + 1e3*out_cmi)
let r_i1ro2p  = 1/vecmin(-i(vi1a2on)/(v(xi1a2.o2p)-v(x)) + 1e3*out_cmo)
let r_i1ro2n  = 1/vecmin(-i(vi1a2op)/(v(xi1a2.o2n)-v(x)) + 1e3*out_cmo)
let r_i1pk2p  = 1/vecmin(-i(vi1b2on)/(v(xi1b2.o2p)-v(x)) + 1e3*out_cmo)
let r_i1pk2n  = 1/vecmin(-i(vi1b2op)/(v(xi1b2.o2n)-v(x)) + 1e3*out_cmo)
let r_i1bs3p  = 1/vecmin(-i(vi1a3ip)/(v(i1a3_ip)-v(xi1a3.s3p)) + 1e3*out_sum)
let r_i1bs3n  = 1/vecmin(-i(vi1a3in)/(v(i1a3_in)-v(xi1a3.s3n)) + 1e3*out_sum)
let r_i1bo3p  = 1/vecmin(-i(vi1a3on)/(v(i1a3_on)-v(xi1a3.o3p)) + 1e3*out_out)
let r_i1bo3n  = 1/vecmin(-i(vi1a3op)/(v(i1a3_op)-v(xi1a3.o3n)) + 1e3*out_out)
let r_i1rs3p  = 1/vecmin(-i(vi1a3ip)/(v(xi1a3.s3p)-v(x)) + 1e3*out_cmi)
let r_i1rs3n  = 1/vecmin(-i(vi1a3in)/(v(xi1a3.s3n)-v(x)) + 1e3*out_cmi)
let r_i1ro3p  = 1/vecmin(-i(vi1a3on)/(v(xi1a3.o3p)-v(x)) + 1e3*out_cmo)
let r_i1ro3n  = 1/vecmin(-i(vi1a3op)/(v(xi1a3.o3n)-v(x)) + 1e3*out_cmo)
let r_i1pk3p  = 1/vecmin(-i(vi1b3on)/(v(xi1b3.o3p)-v(x)) + 1e3*out_cmo)
let r_i1pk3n  = 1/vecmin(-i(vi1b3op)/(v(xi1b3.o3n)-v(x)) + 1e3*out_cmo)
let r_i1eqi   = 1/vecmin(-i(vi1eip)/(v(i1e_ip)-v(x)) + 1e3*out_sum)
let r_i1eqo   = 1/vecmin(-i(vi1eop)/(v(i1e_op)-v(x)) + 1e3*out_out)

let r_i2bs1p  = 1/vecmin(-i(vi2a1ip)/(v(i2a1_ip)-v(xi2a1.s1p)) + 1e3*out_sum)
let r_i2bs1n  = 1/vecmin(-i(vi2a1in)/(v(i2a1_in)-v(xi2a1.s1n)) + 1e3*out_sum)
let r_i2bo1p  = 1/vecmin(-i(vi2a1on)/(v(i2a1_on)-v(xi2a1.o1p)) + 1e3*out_out)
let r_i2bo1n  = 1/vecmin(-i(vi2a1op)/(v(i2a1_op)-v(xi2a1.o1n)) + 1e3*out_out)
let r_i2rs1p  = 1/vecmin(-i(vi2a1ip)/(v(xi2a1.s1p)-v(x)) + 1e3*out_cmi)
let r_i2rs1n  = 1/vecmin(-i(vi2a1in)/(v(xi2a1.s1n)-v(x)) + 1e3*out_cmi)
let r_i2ro1p  = 1/vecmin(-i(vi2a1on)/(v(xi2a1.o1p)-v(x)) + 1e3*out_cmo)
let r_i2ro1n  = 1/vecmin(-i(vi2a1op)/(v(xi2a1.o1n)-v(x)) + 1e3*out_cmo)
let r_i2pk1p  = 1/vecmin(-i(vi2b1on)/(v(xi2b1.o1p)-v(x)) + 1e3*out_cmo)
let r_i2pk1n  = 1/vecmin(-i(vi2b1op)/(v(xi2b1.o1n)-v(x)) + 1e3*out_cmo)
let r_i2bs2p  = 1/vecmin(-i(vi2a2ip)/(v(i2a2_ip)-v(xi2a2.s2p)) + 1e3*out_sum)
let r_i2bs2n  = 1/vecmin(-i(vi2a2in)/(v(i2a2_in)-v(xi2a2.s2n)) + 1e3*out_sum)
let r_i2bo2p  = 1/vecmin(-i(vi2a2on)/(v(i2a2_on)-v(xi2a2.o2p)) + 1e3*out_out)
let r_i2bo2n  = 1/vecmin(-i(vi2a2op)/(v(i2a2_op)-v(xi2a2.o2n)) + 1e3*out_out)
let r_i2rs2p  = 1/vecmin(-i(vi2a2ip)/(v(xi2a2.s2p)-v(x)) + 1e3*out_cmi)
let r_i2rs2n  = 1/vecmin(-i(vi2a2in)/(v(xi2a2.s2n)-v(x)) + 1e3*out_cmi)
let r_i2ro2p  = 1/vecmin(-i(vi2a2on)/(v(xi2a2.o2p)-v(x)) + 1e3*out_cmo)
let r_i2ro2n  = 1/vecmin(-i(vi2a2op)/(v(xi2a2.o2n)-v(x)) + 1e3*out_cmo)
let r_i2pk2p  = 1/vecmin(-i(vi2b2on)/(v(xi2b2.o2p)-v(x)) + 1e3*out_cmo)
let r_i2pk2n  = 1/vecmin(-i(vi2b2op)/(v(xi2b2.o2n)-v(x)) + 1e3*out_cmo)
let r_i2bs3p  = 1/vecmin(-i(vi2a3ip)/(v(i2a3_ip)-v(xi2a3.s3p)) + 1e3*out_sum)
let r_i2bs3n  = 1/vecmin(-i(vi2a3in)/(v(i2a3_in)-v(xi2a3.s3n)) + 1e3*out_sum)
let r_i2bo3p  = 1/vecmin(-i(vi2a3on)/(v(i2a3_on)-v(xi2a3.o3p)) + 1e3*out_out)
let r_i2bo3n  = 1/vecmin(-i(vi2a3op)/(v(i2a3_op)-v(xi2a3.o3n)) + 1e3*out_out)
let r_i2rs3p  = 1/vecmin(-i(vi2a3ip)/(v(xi2a3.s3p)-v(x)) + 1e3*out_cmi)
let r_i2rs3n  = 1/vecmin(-i(vi2a3in)/(v(xi2a3.s3n)-v(x)) + 1e3*out_cmi)
let r_i2ro3p  = 1/vecmin(-i(vi2a3on)/(v(xi2a3.o3p)-v(x)) + 1e3*out_cmo)
let r_i2ro3n  = 1/vecmin(-i(vi2a3op)/(v(xi2a3.o3n)-v(x)) + 1e3*out_cmo)
let r_i2pk3p  = 1/vecmin(-i(vi2b3on)/(v(xi2b3.o3p)-v(x)) + 1e3*out_cmo)
let r_i2pk3n  = 1/vecmin(-i(vi2b3op)/(v(xi2b3.o3n)-v(x)) + 1e3*out_cmo)
let r_i2eqi   = 1/vecmin(-i(vi2eip)/(v(i2e_ip)-v(x)) + 1e3*out_sum)
let r_i2eqo   = 1/vecmin(-i(vi2eop)/(v(i2e_op)-v(x)) + 1e3*out_out)

let r_s1p     = 1/vecmin(-i(vc1v1p)/(v(c1_v1p)-v(xc1.lp)) + 1e3*out_out)
let r_s2      = 1/vecmin(-i(vc1v1p)/(v(xc1.lp)-v(xc1.ln)) + 1e3*out_out)
let r_s1n     = 1/vecmin(-i(vc1v1p)/(v(xc1.ln)-v(x)) + 1e3*out_out)
let r_e2p     = 1/vecmin(-i(vc1ip)/(v(c1_ip)-v(xc1.topp)) + 1e3*out_sum)
let r_e2n     = 1/vecmin(-i(vc1in)/(v(c1_in)-v(xc1.topn)) + 1e3*out_sum)
let r_e1p     = 1/vecmin(-i(vc1ip)/(v(xc1.topp)-v(x)) + 1e3*out_cmi)
let r_e1n     = 1/vecmin(-i(vc1in)/(v(xc1.topn)-v(x)) + 1e3*out_cmi)
let r_rpa     = 1/vecmin(-i(vc1rp)/(v(c1_vrefp)-v(xc1.ra)) + 1e3*out_rp)
let r_r1      = 1/vecmin(-i(vc1rp)/(v(xc1.ra)-v(xc1.rb)) + 1e3*out_ref)
let r_rpb     = 1/vecmin(-i(vc1rp)/(v(xc1.rb)-v(x)) + 1e3*out_rn)
let r_rnb     = 1/vecmin(-i(vc2rp)/(v(c2_vrefp)-v(xc2.rb)) + 1e3*out_rp)
let r_rna     = 1/vecmin(-i(vc2rp)/(v(xc2.ra)-v(x)) + 1e3*out_rn)

* worst per group
compose w_sample values $&r_shp $&r_shn
compose w_bottom values $&r_shep $&r_shen
compose w_ref1 values $&r_rpp $&r_rpn $&r_rnp $&r_rnn
compose w_mux values $&r_mux1p $&r_mux1n $&r_mux2p $&r_mux2n $&r_mux3p $&r_mux3n
compose w_bank1_sum values $&r_i1bs1p $&r_i1bs1n $&r_i1bs2p $&r_i1bs2n $&r_i1bs3p $&r_i1bs3n
compose w_bank1_out values $&r_i1bo1p $&r_i1bo1n $&r_i1bo2p $&r_i1bo2n $&r_i1bo3p $&r_i1bo3n
compose w_park values $&r_i1pk1p $&r_i1pk1n $&r_i1pk2p $&r_i1pk2n $&r_i1pk3p $&r_i1pk3n $&r_i2pk1p $&r_i2pk1n $&r_i2pk2p $&r_i2pk2n $&r_i2pk3p $&r_i2pk3n
compose w_reset values $&r_i1rs1p $&r_i1rs1n $&r_i1rs2p $&r_i1rs2n $&r_i1rs3p $&r_i1rs3n $&r_i1ro1p $&r_i1ro1n $&r_i1ro2p $&r_i1ro2n $&r_i1ro3p $&r_i1ro3n $&r_i2rs1p $&r_i2rs1n $&r_i2rs2p $&r_i2rs2n $&r_i2rs3p $&r_i2rs3n $&r_i2ro1p $&r_i2ro1n $&r_i2ro2p $&r_i2ro2n $&r_i2ro3p $&r_i2ro3n
compose w_equalise values $&r_i1eqi $&r_i1eqo $&r_i2eqi $&r_i2eqo
compose w_int2_input values $&r_s1p $&r_s2 $&r_s1n $&r_e1p $&r_e1n $&r_e2p $&r_e2n
compose w_int2_ref values $&r_rpa $&r_r1 $&r_rpb $&r_rnb $&r_rna
compose w_bank2 values $&r_i2bs1p $&r_i2bs1n $&r_i2bs2p $&r_i2bs2n $&r_i2bs3p $&r_i2bs3n $&r_i2bo1p $&r_i2bo1n $&r_i2bo2p $&r_i2bo2n $&r_i2bo3p $&r_i2bo3n

let worst_sample = vecmax(w_sample)
let worst_bottom = vecmax(w_bottom)
let worst_ref1 = vecmax(w_ref1)
let worst_mux = vecmax(w_mux)
let worst_bank1_sum = vecmax(w_bank1_sum)
let worst_bank1_out = vecmax(w_bank1_out)
let worst_park = vecmax(w_park)
let worst_reset = vecmax(w_reset)
let worst_equalise = vecmax(w_equalise)
let worst_int2_input = vecmax(w_int2_input)
let worst_int2_ref = vecmax(w_int2_ref)
let worst_bank2 = vecmax(w_bank2)

compose w_cs1 values $&worst_sample $&worst_bottom $&worst_ref1 $&worst_mux $&worst_bank1_sum $&worst_bank1_out
compose w_other values $&worst_park $&worst_reset $&worst_equalise $&worst_int2_input $&worst_int2_ref $&worst_bank2
let worst_cs1 = vecmax(w_cs1)
let worst_other = vecmax(w_other)

echo "ron_cs1_path_ohm = $&worst_cs1"
echo "ron_other_ohm = $&worst_other"
echo "ron_sample_ohm = $&worst_sample"
echo "ron_bottom_ohm = $&worst_bottom"
echo "ron_ref1_ohm = $&worst_ref1"
echo "ron_mux_ohm = $&worst_mux"
echo "ron_bank1_sum_ohm = $&worst_bank1_sum"
echo "ron_bank1_out_ohm = $&worst_bank1_out"
echo "ron_park_ohm = $&worst_park"
echo "ron_reset_ohm = $&worst_reset"
echo "ron_equalise_ohm = $&worst_equalise"
echo "ron_int2_input_ohm = $&worst_int2_input"
echo "ron_int2_ref_ohm = $&worst_int2_ref"
echo "ron_bank2_ohm = $&worst_bank2"
.endc

.end
