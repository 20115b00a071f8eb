* a shorted channel under a live gate, a true dummy, and fingers of unlike width
.subckt load a b c vss
X0 a b a vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X1 a a a vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X2 c b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X3 c b vss vss sg13_lv_nmos ad=5p pd=12u as=5p ps=12u w=5u l=1u pre_layout=0
X4 vss b c vss sg13_lv_nmos ad=5p pd=12u as=5p ps=12u w=5u l=1u pre_layout=0
.ends load
