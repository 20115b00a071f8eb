* four fingers of a pair device, one drawn flipped, a shorted dummy, two unlike fingers
.subckt pair ip in op on vss
X0 op ip tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X1 tail ip op vss sg13_lv_nmos ad=2p pd=8u as=1p ps=4u w=5u l=1u pre_layout=0
X2 op ip tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X3 op ip tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u
+ w=5u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X5 on in tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=1u pre_layout=0
X6 on in tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=5u l=2u pre_layout=0
Cw0 ip op 1.5e-15
Cw1 in on 2.5f
Cw2 tail vss 1e-14
.ends pair
