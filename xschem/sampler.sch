v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler.sch : bottom-plate sample and hold, Cs1 4 pF} -400 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=sumn}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vrefp}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -400 20 0 0 {name=p7 lab=vcmi}
C {ipin.sym} -400 40 0 0 {name=p8 lab=sh}
C {ipin.sym} -400 60 0 0 {name=p9 lab=shb}
C {ipin.sym} -400 80 0 0 {name=p10 lab=she}
C {ipin.sym} -400 100 0 0 {name=p11 lab=sheb}
C {ipin.sym} -400 120 0 0 {name=p12 lab=refp}
C {ipin.sym} -400 140 0 0 {name=p13 lab=refpb}
C {ipin.sym} -400 160 0 0 {name=p14 lab=refn}
C {ipin.sym} -400 180 0 0 {name=p15 lab=refnb}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vdda}
C {iopin.sym} -400 220 0 0 {name=p17 lab=vss}
T {hold capacitors} 0 -80 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l18 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 30 0 0 {name=l19 sig_type=std_logic lab=lpp}
T {Cs1 4 pF, top plate on the summing side} 10 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CSN model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l20 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 260 30 0 0 {name=l21 sig_type=std_logic lab=lpn}
T {Cs1 4 pF, top plate on the summing side} 270 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=CWP model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l22 sig_type=std_logic lab=sump}
C {lab_pin.sym} 520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
T {route to the mux} 530 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 0 0 0 {name=CWN model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l24 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 780 30 0 0 {name=l25 sig_type=std_logic lab=vss}
T {route to the mux} 790 45 0 0 0 0.2 0.2 {}
T {input switches} 0 180 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNSHP l=0.35u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=sh}
C {lab_pin.sym} 20 290 0 0 {name=l28 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 20 260 0 0 {name=l29 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} -20 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MPSHP l=0.18u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 260 0 0 {name=l31 sig_type=std_logic lab=shb}
C {lab_pin.sym} 280 290 0 0 {name=l32 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 280 260 0 0 {name=l33 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 240 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MNSHN l=0.35u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 260 0 0 {name=l35 sig_type=std_logic lab=sh}
C {lab_pin.sym} 540 290 0 0 {name=l36 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 540 260 0 0 {name=l37 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 500 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MPSHN l=0.18u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 760 260 0 0 {name=l39 sig_type=std_logic lab=shb}
C {lab_pin.sym} 800 290 0 0 {name=l40 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 800 260 0 0 {name=l41 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 760 305 0 0 0 0.2 0.2 {}
T {bottom-plate switches} 0 440 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNSEP l=0.15u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l42 sig_type=std_logic lab=sump}
C {lab_pin.sym} -20 520 0 0 {name=l43 sig_type=std_logic lab=she}
C {lab_pin.sym} 20 550 0 0 {name=l44 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 520 0 0 {name=l45 sig_type=std_logic lab=vss}
T {NMOS at vcmi, 1 k at ss, kept small for injection} -20 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MNSEN l=0.15u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l46 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 520 0 0 {name=l47 sig_type=std_logic lab=she}
C {lab_pin.sym} 280 550 0 0 {name=l48 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 280 520 0 0 {name=l49 sig_type=std_logic lab=vss}
T {NMOS at vcmi, 1 k at ss, kept small for injection} 240 565 0 0 0 0.2 0.2 {}
T {reference switches} 0 700 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNRPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l50 sig_type=std_logic lab=lpp}
C {lab_pin.sym} -20 780 0 0 {name=l51 sig_type=std_logic lab=refp}
C {lab_pin.sym} 20 810 0 0 {name=l52 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 780 0 0 {name=l53 sig_type=std_logic lab=vss}
T {to vrefp 0.85 V, 1 k at ss: PMOS carries it, minimum NMOS} -20 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MPRPP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l54 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 240 780 0 0 {name=l55 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 280 810 0 0 {name=l56 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 280 780 0 0 {name=l57 sig_type=std_logic lab=vdda}
T {to vrefp 0.85 V, 1 k at ss: PMOS carries it, minimum NMOS} 240 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MNRPN l=0.18u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l58 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 500 780 0 0 {name=l59 sig_type=std_logic lab=refp}
C {lab_pin.sym} 540 810 0 0 {name=l60 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 540 780 0 0 {name=l61 sig_type=std_logic lab=vss}
T {to vrefn 0.35 V, 1 k at ss: NMOS carries it, minimum PMOS} 500 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MPRPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l62 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 760 780 0 0 {name=l63 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 800 810 0 0 {name=l64 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 800 780 0 0 {name=l65 sig_type=std_logic lab=vdda}
T {to vrefn 0.35 V, 1 k at ss: NMOS carries it, minimum PMOS} 760 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MNRNP l=0.18u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l66 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 1020 780 0 0 {name=l67 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1060 810 0 0 {name=l68 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1060 780 0 0 {name=l69 sig_type=std_logic lab=vss}
T {to vrefn 0.35 V, 1 k at ss: NMOS carries it, minimum PMOS} 1020 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=MPRNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l70 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 1280 780 0 0 {name=l71 sig_type=std_logic lab=refnb}
C {lab_pin.sym} 1320 810 0 0 {name=l72 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1320 780 0 0 {name=l73 sig_type=std_logic lab=vdda}
T {to vrefn 0.35 V, 1 k at ss: NMOS carries it, minimum PMOS} 1280 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=MNRNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l74 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 1540 780 0 0 {name=l75 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1580 810 0 0 {name=l76 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1580 780 0 0 {name=l77 sig_type=std_logic lab=vss}
T {to vrefp 0.85 V, 1 k at ss: PMOS carries it, minimum NMOS} 1540 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1040 0 0 {name=MPRNN l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 0 {name=l78 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 1800 1040 0 0 {name=l79 sig_type=std_logic lab=refnb}
C {lab_pin.sym} 1840 1070 0 0 {name=l80 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1840 1040 0 0 {name=l81 sig_type=std_logic lab=vdda}
T {to vrefp 0.85 V, 1 k at ss: PMOS carries it, minimum NMOS} 1800 1085 0 0 0 0.2 0.2 {}
