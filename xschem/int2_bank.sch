v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int2_bank.sch : integrator 2 input, reference and feedback banks} -400 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=v1p}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=v1n}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=ip}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=in}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=op}
C {iopin.sym} -400 0 0 0 {name=p6 lab=on}
C {ipin.sym} -400 20 0 0 {name=p7 lab=phi1}
C {ipin.sym} -400 40 0 0 {name=p8 lab=phi1b}
C {ipin.sym} -400 60 0 0 {name=p9 lab=phi1e}
C {ipin.sym} -400 80 0 0 {name=p10 lab=phi1eb}
C {ipin.sym} -400 100 0 0 {name=p11 lab=phi2}
C {ipin.sym} -400 120 0 0 {name=p12 lab=phi2b}
C {ipin.sym} -400 140 0 0 {name=p13 lab=phi2e}
C {ipin.sym} -400 160 0 0 {name=p14 lab=phi2eb}
C {ipin.sym} -400 180 0 0 {name=p15 lab=refp}
C {ipin.sym} -400 200 0 0 {name=p16 lab=refpb}
C {ipin.sym} -400 220 0 0 {name=p17 lab=refn}
C {ipin.sym} -400 240 0 0 {name=p18 lab=refnb}
C {ipin.sym} -400 260 0 0 {name=p19 lab=bs1}
C {ipin.sym} -400 280 0 0 {name=p20 lab=bs1b}
C {ipin.sym} -400 300 0 0 {name=p21 lab=bs2}
C {ipin.sym} -400 320 0 0 {name=p22 lab=bs2b}
C {ipin.sym} -400 340 0 0 {name=p23 lab=bs3}
C {ipin.sym} -400 360 0 0 {name=p24 lab=bs3b}
C {ipin.sym} -400 380 0 0 {name=p25 lab=bo1}
C {ipin.sym} -400 400 0 0 {name=p26 lab=bo1b}
C {ipin.sym} -400 420 0 0 {name=p27 lab=bo2}
C {ipin.sym} -400 440 0 0 {name=p28 lab=bo2b}
C {ipin.sym} -400 460 0 0 {name=p29 lab=bo3}
C {ipin.sym} -400 480 0 0 {name=p30 lab=bo3b}
C {ipin.sym} -400 500 0 0 {name=p31 lab=pk1}
C {ipin.sym} -400 520 0 0 {name=p32 lab=pk1b}
C {ipin.sym} -400 540 0 0 {name=p33 lab=pk2}
C {ipin.sym} -400 560 0 0 {name=p34 lab=pk2b}
C {ipin.sym} -400 580 0 0 {name=p35 lab=pk3}
C {ipin.sym} -400 600 0 0 {name=p36 lab=pk3b}
C {ipin.sym} -400 620 0 0 {name=p37 lab=eq}
C {ipin.sym} -400 640 0 0 {name=p38 lab=eqb}
C {ipin.sym} -400 660 0 0 {name=p39 lab=rst1}
C {ipin.sym} -400 680 0 0 {name=p40 lab=rst1b}
C {ipin.sym} -400 820 0 0 {name=p47 lab=rst2}
C {ipin.sym} -400 840 0 0 {name=p48 lab=rst2b}
C {ipin.sym} -400 860 0 0 {name=p49 lab=rst3}
C {ipin.sym} -400 880 0 0 {name=p50 lab=rst3b}
C {iopin.sym} -400 700 0 0 {name=p41 lab=vrefp}
C {iopin.sym} -400 720 0 0 {name=p42 lab=vrefn}
C {iopin.sym} -400 740 0 0 {name=p43 lab=vcmi}
C {iopin.sym} -400 760 0 0 {name=p44 lab=vcmo}
C {iopin.sym} -400 780 0 0 {name=p45 lab=vdda}
C {iopin.sym} -400 800 0 0 {name=p46 lab=vss}
T {input and reference capacitors} 0 -80 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l47 sig_type=std_logic lab=topn}
C {lab_pin.sym} 0 30 0 0 {name=l48 sig_type=std_logic lab=lp}
T {Cs2 1 pF in two 0.5 pF units} 10 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CSP2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l49 sig_type=std_logic lab=topn}
C {lab_pin.sym} 260 30 0 0 {name=l50 sig_type=std_logic lab=lp}
T {Cs2 1 pF in two 0.5 pF units} 270 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CSN1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l51 sig_type=std_logic lab=topp}
C {lab_pin.sym} 520 30 0 0 {name=l52 sig_type=std_logic lab=ln}
T {Cs2 1 pF in two 0.5 pF units} 530 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CSN2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l53 sig_type=std_logic lab=topp}
C {lab_pin.sym} 780 30 0 0 {name=l54 sig_type=std_logic lab=ln}
T {Cs2 1 pF in two 0.5 pF units} 790 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CRA model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l55 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1040 30 0 0 {name=l56 sig_type=std_logic lab=ra}
T {Cr2 0.5 pF, one unit} 1050 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CRB model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l57 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1300 30 0 0 {name=l58 sig_type=std_logic lab=rb}
T {Cr2 0.5 pF, one unit} 1310 45 0 0 0 0.2 0.2 {}
T {input switches} 0 180 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNS1P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l59 sig_type=std_logic lab=v1p}
C {lab_pin.sym} -20 260 0 0 {name=l60 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 290 0 0 {name=l61 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 260 0 0 {name=l62 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MPS1P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l63 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 240 260 0 0 {name=l64 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 280 290 0 0 {name=l65 sig_type=std_logic lab=lp}
C {lab_pin.sym} 280 260 0 0 {name=l66 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MNS1N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l67 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 500 260 0 0 {name=l68 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 540 290 0 0 {name=l69 sig_type=std_logic lab=ln}
C {lab_pin.sym} 540 260 0 0 {name=l70 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 500 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MPS1N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l71 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 760 260 0 0 {name=l72 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 800 290 0 0 {name=l73 sig_type=std_logic lab=ln}
C {lab_pin.sym} 800 260 0 0 {name=l74 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 760 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNS2 l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l75 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1020 260 0 0 {name=l76 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 290 0 0 {name=l77 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1060 260 0 0 {name=l78 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1020 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MPS2 l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l79 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1280 260 0 0 {name=l80 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 1320 290 0 0 {name=l81 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1320 260 0 0 {name=l82 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1280 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MNE1P l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l83 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1540 260 0 0 {name=l84 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1580 290 0 0 {name=l85 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1580 260 0 0 {name=l86 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 1540 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 520 0 0 {name=MNE1N l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 490 0 0 {name=l87 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1800 520 0 0 {name=l88 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1840 550 0 0 {name=l89 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1840 520 0 0 {name=l90 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 1800 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNE2P l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l91 sig_type=std_logic lab=topp}
C {lab_pin.sym} -20 520 0 0 {name=l92 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 20 550 0 0 {name=l93 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 520 0 0 {name=l94 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} -20 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MNE2N l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l95 sig_type=std_logic lab=topn}
C {lab_pin.sym} 240 520 0 0 {name=l96 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 280 550 0 0 {name=l97 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 520 0 0 {name=l98 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} 240 565 0 0 0 0.2 0.2 {}
T {reference switches} 0 700 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNR1 l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l99 sig_type=std_logic lab=ra}
C {lab_pin.sym} -20 780 0 0 {name=l100 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 810 0 0 {name=l101 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 780 0 0 {name=l102 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MPR1 l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l103 sig_type=std_logic lab=ra}
C {lab_pin.sym} 240 780 0 0 {name=l104 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 280 810 0 0 {name=l105 sig_type=std_logic lab=rb}
C {lab_pin.sym} 280 780 0 0 {name=l106 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MNRPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l107 sig_type=std_logic lab=ra}
C {lab_pin.sym} 500 780 0 0 {name=l108 sig_type=std_logic lab=refp}
C {lab_pin.sym} 540 810 0 0 {name=l109 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 540 780 0 0 {name=l110 sig_type=std_logic lab=vss}
T {to vrefp 0.85 V, 2 k at ss} 500 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MPRPA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l111 sig_type=std_logic lab=ra}
C {lab_pin.sym} 760 780 0 0 {name=l112 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 800 810 0 0 {name=l113 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 800 780 0 0 {name=l114 sig_type=std_logic lab=vdda}
T {to vrefp 0.85 V, 2 k at ss} 760 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MNRPB l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l115 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1020 780 0 0 {name=l116 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1060 810 0 0 {name=l117 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1060 780 0 0 {name=l118 sig_type=std_logic lab=vss}
T {to vrefn 0.35 V, 2 k at ss} 1020 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=MPRPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l119 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1280 780 0 0 {name=l120 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 1320 810 0 0 {name=l121 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1320 780 0 0 {name=l122 sig_type=std_logic lab=vdda}
T {to vrefn 0.35 V, 2 k at ss} 1280 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=MNRNA l=0.18u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l123 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1540 780 0 0 {name=l124 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1580 810 0 0 {name=l125 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1580 780 0 0 {name=l126 sig_type=std_logic lab=vss}
T {to vrefn 0.35 V, 2 k at ss} 1540 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1040 0 0 {name=MPRNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 0 {name=l127 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1800 1040 0 0 {name=l128 sig_type=std_logic lab=refnb}
C {lab_pin.sym} 1840 1070 0 0 {name=l129 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1840 1040 0 0 {name=l130 sig_type=std_logic lab=vdda}
T {to vrefn 0.35 V, 2 k at ss} 1800 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNRNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l131 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 1040 0 0 {name=l132 sig_type=std_logic lab=refn}
C {lab_pin.sym} 20 1070 0 0 {name=l133 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 1040 0 0 {name=l134 sig_type=std_logic lab=vss}
T {to vrefp 0.85 V, 2 k at ss} -20 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1040 0 0 {name=MPRNB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l135 sig_type=std_logic lab=rb}
C {lab_pin.sym} 240 1040 0 0 {name=l136 sig_type=std_logic lab=refnb}
C {lab_pin.sym} 280 1070 0 0 {name=l137 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 280 1040 0 0 {name=l138 sig_type=std_logic lab=vdda}
T {to vrefp 0.85 V, 2 k at ss} 240 1085 0 0 0 0.2 0.2 {}
T {bank 1 capacitors} 0 1220 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CF1P1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l139 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 0 1330 0 0 {name=l140 sig_type=std_logic lab=o1p}
T {unit 0.5 pF of 4, common-centroid array} 10 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1300 0 0 {name=CF1P2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1270 0 0 {name=l141 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 260 1330 0 0 {name=l142 sig_type=std_logic lab=o1p}
T {unit 0.5 pF of 4, common-centroid array} 270 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1300 0 0 {name=CF1P3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l143 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 520 1330 0 0 {name=l144 sig_type=std_logic lab=o1p}
T {unit 0.5 pF of 4, common-centroid array} 530 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1300 0 0 {name=CF1P4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1270 0 0 {name=l145 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 780 1330 0 0 {name=l146 sig_type=std_logic lab=o1p}
T {unit 0.5 pF of 4, common-centroid array} 790 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1300 0 0 {name=CF1N1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 0 {name=l147 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1040 1330 0 0 {name=l148 sig_type=std_logic lab=o1n}
T {unit 0.5 pF of 4, common-centroid array} 1050 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1300 0 0 {name=CF1N2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l149 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1300 1330 0 0 {name=l150 sig_type=std_logic lab=o1n}
T {unit 0.5 pF of 4, common-centroid array} 1310 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1300 0 0 {name=CF1N3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1270 0 0 {name=l151 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1560 1330 0 0 {name=l152 sig_type=std_logic lab=o1n}
T {unit 0.5 pF of 4, common-centroid array} 1570 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1560 0 0 {name=CF1N4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l153 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1820 1590 0 0 {name=l154 sig_type=std_logic lab=o1n}
T {unit 0.5 pF of 4, common-centroid array} 1830 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CWS1P model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l155 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 0 1590 0 0 {name=l156 sig_type=std_logic lab=vss}
T {summing plate route} 10 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1560 0 0 {name=CWO1P model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 260 1530 0 0 {name=l157 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 260 1590 0 0 {name=l158 sig_type=std_logic lab=vss}
T {output plate route} 270 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1560 0 0 {name=CWS1N model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=l159 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 520 1590 0 0 {name=l160 sig_type=std_logic lab=vss}
T {summing plate route} 530 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1560 0 0 {name=CWO1N model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 780 1530 0 0 {name=l161 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 780 1590 0 0 {name=l162 sig_type=std_logic lab=vss}
T {output plate route} 790 1605 0 0 0 0.2 0.2 {}
T {bank 2 capacitors} 0 1740 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=CF2P1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l163 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 0 1850 0 0 {name=l164 sig_type=std_logic lab=o2p}
T {unit 0.5 pF of 4, common-centroid array} 10 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1820 0 0 {name=CF2P2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1790 0 0 {name=l165 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 260 1850 0 0 {name=l166 sig_type=std_logic lab=o2p}
T {unit 0.5 pF of 4, common-centroid array} 270 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1820 0 0 {name=CF2P3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1790 0 0 {name=l167 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 520 1850 0 0 {name=l168 sig_type=std_logic lab=o2p}
T {unit 0.5 pF of 4, common-centroid array} 530 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1820 0 0 {name=CF2P4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1790 0 0 {name=l169 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 780 1850 0 0 {name=l170 sig_type=std_logic lab=o2p}
T {unit 0.5 pF of 4, common-centroid array} 790 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1820 0 0 {name=CF2N1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 0 {name=l171 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1040 1850 0 0 {name=l172 sig_type=std_logic lab=o2n}
T {unit 0.5 pF of 4, common-centroid array} 1050 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1820 0 0 {name=CF2N2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l173 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1300 1850 0 0 {name=l174 sig_type=std_logic lab=o2n}
T {unit 0.5 pF of 4, common-centroid array} 1310 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1820 0 0 {name=CF2N3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1790 0 0 {name=l175 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1560 1850 0 0 {name=l176 sig_type=std_logic lab=o2n}
T {unit 0.5 pF of 4, common-centroid array} 1570 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 2080 0 0 {name=CF2N4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 0 {name=l177 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1820 2110 0 0 {name=l178 sig_type=std_logic lab=o2n}
T {unit 0.5 pF of 4, common-centroid array} 1830 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=CWS2P model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l179 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 0 2110 0 0 {name=l180 sig_type=std_logic lab=vss}
T {summing plate route} 10 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 2080 0 0 {name=CWO2P model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 260 2050 0 0 {name=l181 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 260 2110 0 0 {name=l182 sig_type=std_logic lab=vss}
T {output plate route} 270 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2080 0 0 {name=CWS2N model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 520 2050 0 0 {name=l183 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 520 2110 0 0 {name=l184 sig_type=std_logic lab=vss}
T {summing plate route} 530 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 2080 0 0 {name=CWO2N model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 780 2050 0 0 {name=l185 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 780 2110 0 0 {name=l186 sig_type=std_logic lab=vss}
T {output plate route} 790 2125 0 0 0 0.2 0.2 {}
T {bank 3 capacitors} 0 2260 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CF3P1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l187 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 0 2370 0 0 {name=l188 sig_type=std_logic lab=o3p}
T {unit 0.5 pF of 4, common-centroid array} 10 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 2340 0 0 {name=CF3P2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2310 0 0 {name=l189 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 260 2370 0 0 {name=l190 sig_type=std_logic lab=o3p}
T {unit 0.5 pF of 4, common-centroid array} 270 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 2340 0 0 {name=CF3P3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2310 0 0 {name=l191 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 520 2370 0 0 {name=l192 sig_type=std_logic lab=o3p}
T {unit 0.5 pF of 4, common-centroid array} 530 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 2340 0 0 {name=CF3P4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2310 0 0 {name=l193 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 780 2370 0 0 {name=l194 sig_type=std_logic lab=o3p}
T {unit 0.5 pF of 4, common-centroid array} 790 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 2340 0 0 {name=CF3N1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2310 0 0 {name=l195 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1040 2370 0 0 {name=l196 sig_type=std_logic lab=o3n}
T {unit 0.5 pF of 4, common-centroid array} 1050 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 2340 0 0 {name=CF3N2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2310 0 0 {name=l197 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1300 2370 0 0 {name=l198 sig_type=std_logic lab=o3n}
T {unit 0.5 pF of 4, common-centroid array} 1310 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 2340 0 0 {name=CF3N3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 2310 0 0 {name=l199 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1560 2370 0 0 {name=l200 sig_type=std_logic lab=o3n}
T {unit 0.5 pF of 4, common-centroid array} 1570 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 2600 0 0 {name=CF3N4 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l201 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1820 2630 0 0 {name=l202 sig_type=std_logic lab=o3n}
T {unit 0.5 pF of 4, common-centroid array} 1830 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=CWS3P model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l203 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 0 2630 0 0 {name=l204 sig_type=std_logic lab=vss}
T {summing plate route} 10 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 2600 0 0 {name=CWO3P model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 260 2570 0 0 {name=l205 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 260 2630 0 0 {name=l206 sig_type=std_logic lab=vss}
T {output plate route} 270 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 2600 0 0 {name=CWS3N model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 520 2570 0 0 {name=l207 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 520 2630 0 0 {name=l208 sig_type=std_logic lab=vss}
T {summing plate route} 530 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 2600 0 0 {name=CWO3N model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 780 2570 0 0 {name=l209 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 780 2630 0 0 {name=l210 sig_type=std_logic lab=vss}
T {output plate route} 790 2645 0 0 0 0.2 0.2 {}
T {bank 1 switches} 0 2780 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNBS1P l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l211 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 2860 0 0 {name=l212 sig_type=std_logic lab=bs1}
C {lab_pin.sym} 20 2890 0 0 {name=l213 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 20 2860 0 0 {name=l214 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} -20 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2860 0 0 {name=MNBS1N l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2830 0 0 {name=l215 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 2860 0 0 {name=l216 sig_type=std_logic lab=bs1}
C {lab_pin.sym} 280 2890 0 0 {name=l217 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 280 2860 0 0 {name=l218 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} 240 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2860 0 0 {name=MNBO1P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2830 0 0 {name=l219 sig_type=std_logic lab=on}
C {lab_pin.sym} 500 2860 0 0 {name=l220 sig_type=std_logic lab=bo1}
C {lab_pin.sym} 540 2890 0 0 {name=l221 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 540 2860 0 0 {name=l222 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 500 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2860 0 0 {name=MPBO1P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2830 0 0 {name=l223 sig_type=std_logic lab=on}
C {lab_pin.sym} 760 2860 0 0 {name=l224 sig_type=std_logic lab=bo1b}
C {lab_pin.sym} 800 2890 0 0 {name=l225 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 800 2860 0 0 {name=l226 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 760 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2860 0 0 {name=MNBO1N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 0 {name=l227 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 2860 0 0 {name=l228 sig_type=std_logic lab=bo1}
C {lab_pin.sym} 1060 2890 0 0 {name=l229 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1060 2860 0 0 {name=l230 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1020 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2860 0 0 {name=MPBO1N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2830 0 0 {name=l231 sig_type=std_logic lab=op}
C {lab_pin.sym} 1280 2860 0 0 {name=l232 sig_type=std_logic lab=bo1b}
C {lab_pin.sym} 1320 2890 0 0 {name=l233 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1320 2860 0 0 {name=l234 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1280 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2860 0 0 {name=MNPK1P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2830 0 0 {name=l235 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1540 2860 0 0 {name=l236 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 1580 2890 0 0 {name=l237 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 2860 0 0 {name=l238 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3120 0 0 {name=MPPK1P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3090 0 0 {name=l239 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1800 3120 0 0 {name=l240 sig_type=std_logic lab=pk1b}
C {lab_pin.sym} 1840 3150 0 0 {name=l241 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 3120 0 0 {name=l242 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MNPK1N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l243 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -20 3120 0 0 {name=l244 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 20 3150 0 0 {name=l245 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 3120 0 0 {name=l246 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3120 0 0 {name=MPPK1N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3090 0 0 {name=l247 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 240 3120 0 0 {name=l248 sig_type=std_logic lab=pk1b}
C {lab_pin.sym} 280 3150 0 0 {name=l249 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 3120 0 0 {name=l250 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 3165 0 0 0 0.2 0.2 {}
T {bank 2 switches} 0 3300 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MNBS2P l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l251 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 3380 0 0 {name=l252 sig_type=std_logic lab=bs2}
C {lab_pin.sym} 20 3410 0 0 {name=l253 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 20 3380 0 0 {name=l254 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} -20 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3380 0 0 {name=MNBS2N l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3350 0 0 {name=l255 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 3380 0 0 {name=l256 sig_type=std_logic lab=bs2}
C {lab_pin.sym} 280 3410 0 0 {name=l257 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 280 3380 0 0 {name=l258 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} 240 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3380 0 0 {name=MNBO2P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3350 0 0 {name=l259 sig_type=std_logic lab=on}
C {lab_pin.sym} 500 3380 0 0 {name=l260 sig_type=std_logic lab=bo2}
C {lab_pin.sym} 540 3410 0 0 {name=l261 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 540 3380 0 0 {name=l262 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 500 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3380 0 0 {name=MPBO2P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3350 0 0 {name=l263 sig_type=std_logic lab=on}
C {lab_pin.sym} 760 3380 0 0 {name=l264 sig_type=std_logic lab=bo2b}
C {lab_pin.sym} 800 3410 0 0 {name=l265 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 800 3380 0 0 {name=l266 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 760 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3380 0 0 {name=MNBO2N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3350 0 0 {name=l267 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 3380 0 0 {name=l268 sig_type=std_logic lab=bo2}
C {lab_pin.sym} 1060 3410 0 0 {name=l269 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1060 3380 0 0 {name=l270 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1020 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3380 0 0 {name=MPBO2N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3350 0 0 {name=l271 sig_type=std_logic lab=op}
C {lab_pin.sym} 1280 3380 0 0 {name=l272 sig_type=std_logic lab=bo2b}
C {lab_pin.sym} 1320 3410 0 0 {name=l273 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1320 3380 0 0 {name=l274 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1280 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3380 0 0 {name=MNPK2P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3350 0 0 {name=l275 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1540 3380 0 0 {name=l276 sig_type=std_logic lab=pk2}
C {lab_pin.sym} 1580 3410 0 0 {name=l277 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 3380 0 0 {name=l278 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3640 0 0 {name=MPPK2P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3610 0 0 {name=l279 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1800 3640 0 0 {name=l280 sig_type=std_logic lab=pk2b}
C {lab_pin.sym} 1840 3670 0 0 {name=l281 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 3640 0 0 {name=l282 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 3685 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MNPK2N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l283 sig_type=std_logic lab=o2n}
C {lab_pin.sym} -20 3640 0 0 {name=l284 sig_type=std_logic lab=pk2}
C {lab_pin.sym} 20 3670 0 0 {name=l285 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 3640 0 0 {name=l286 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 3685 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3640 0 0 {name=MPPK2N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3610 0 0 {name=l287 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 240 3640 0 0 {name=l288 sig_type=std_logic lab=pk2b}
C {lab_pin.sym} 280 3670 0 0 {name=l289 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 3640 0 0 {name=l290 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 3685 0 0 0 0.2 0.2 {}
T {bank 3 switches} 0 3820 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNBS3P l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l291 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 3900 0 0 {name=l292 sig_type=std_logic lab=bs3}
C {lab_pin.sym} 20 3930 0 0 {name=l293 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 20 3900 0 0 {name=l294 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} -20 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3900 0 0 {name=MNBS3N l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3870 0 0 {name=l295 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 3900 0 0 {name=l296 sig_type=std_logic lab=bs3}
C {lab_pin.sym} 280 3930 0 0 {name=l297 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 280 3900 0 0 {name=l298 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} 240 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3900 0 0 {name=MNBO3P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3870 0 0 {name=l299 sig_type=std_logic lab=on}
C {lab_pin.sym} 500 3900 0 0 {name=l300 sig_type=std_logic lab=bo3}
C {lab_pin.sym} 540 3930 0 0 {name=l301 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 540 3900 0 0 {name=l302 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 500 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3900 0 0 {name=MPBO3P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3870 0 0 {name=l303 sig_type=std_logic lab=on}
C {lab_pin.sym} 760 3900 0 0 {name=l304 sig_type=std_logic lab=bo3b}
C {lab_pin.sym} 800 3930 0 0 {name=l305 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 800 3900 0 0 {name=l306 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 760 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3900 0 0 {name=MNBO3N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3870 0 0 {name=l307 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 3900 0 0 {name=l308 sig_type=std_logic lab=bo3}
C {lab_pin.sym} 1060 3930 0 0 {name=l309 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 1060 3900 0 0 {name=l310 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1020 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3900 0 0 {name=MPBO3N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3870 0 0 {name=l311 sig_type=std_logic lab=op}
C {lab_pin.sym} 1280 3900 0 0 {name=l312 sig_type=std_logic lab=bo3b}
C {lab_pin.sym} 1320 3930 0 0 {name=l313 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 1320 3900 0 0 {name=l314 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1280 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3900 0 0 {name=MNPK3P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3870 0 0 {name=l315 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1540 3900 0 0 {name=l316 sig_type=std_logic lab=pk3}
C {lab_pin.sym} 1580 3930 0 0 {name=l317 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 3900 0 0 {name=l318 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 4160 0 0 {name=MPPK3P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 4130 0 0 {name=l319 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1800 4160 0 0 {name=l320 sig_type=std_logic lab=pk3b}
C {lab_pin.sym} 1840 4190 0 0 {name=l321 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 4160 0 0 {name=l322 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 4205 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MNPK3N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l323 sig_type=std_logic lab=o3n}
C {lab_pin.sym} -20 4160 0 0 {name=l324 sig_type=std_logic lab=pk3}
C {lab_pin.sym} 20 4190 0 0 {name=l325 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 4160 0 0 {name=l326 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 4205 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4160 0 0 {name=MPPK3N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4130 0 0 {name=l327 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 240 4160 0 0 {name=l328 sig_type=std_logic lab=pk3b}
C {lab_pin.sym} 280 4190 0 0 {name=l329 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 4160 0 0 {name=l330 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 4205 0 0 0 0.2 0.2 {}
T {reset} 0 4340 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4420 0 0 {name=MNRS1P l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l331 sig_type=std_logic lab=s1p}
C {lab_pin.sym} -20 4420 0 0 {name=l332 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 20 4450 0 0 {name=l333 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 4420 0 0 {name=l334 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} -20 4465 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4420 0 0 {name=MNRS1N l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 4390 0 0 {name=l335 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 240 4420 0 0 {name=l336 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 280 4450 0 0 {name=l337 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 280 4420 0 0 {name=l338 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 240 4465 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4420 0 0 {name=MNRS2P l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4390 0 0 {name=l339 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 500 4420 0 0 {name=l340 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 540 4450 0 0 {name=l341 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 540 4420 0 0 {name=l342 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 500 4465 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4420 0 0 {name=MNRS2N l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 4390 0 0 {name=l343 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 760 4420 0 0 {name=l344 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 800 4450 0 0 {name=l345 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 800 4420 0 0 {name=l346 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 760 4465 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4420 0 0 {name=MNRS3P l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4390 0 0 {name=l347 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1020 4420 0 0 {name=l348 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 1060 4450 0 0 {name=l349 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1060 4420 0 0 {name=l350 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 1020 4465 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4420 0 0 {name=MNRS3N l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 4390 0 0 {name=l351 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1280 4420 0 0 {name=l352 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 1320 4450 0 0 {name=l353 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1320 4420 0 0 {name=l354 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 1280 4465 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4420 0 0 {name=MNRO1P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4390 0 0 {name=l355 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1540 4420 0 0 {name=l356 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 1580 4450 0 0 {name=l357 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 4420 0 0 {name=l358 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 4465 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 4680 0 0 {name=MPRO1P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 4650 0 0 {name=l359 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1800 4680 0 0 {name=l360 sig_type=std_logic lab=rst1b}
C {lab_pin.sym} 1840 4710 0 0 {name=l361 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 4680 0 0 {name=l362 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4680 0 0 {name=MNRO1N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l363 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -20 4680 0 0 {name=l364 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 20 4710 0 0 {name=l365 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 4680 0 0 {name=l366 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4680 0 0 {name=MPRO1N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4650 0 0 {name=l367 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 240 4680 0 0 {name=l368 sig_type=std_logic lab=rst1b}
C {lab_pin.sym} 280 4710 0 0 {name=l369 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 4680 0 0 {name=l370 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4680 0 0 {name=MNRO2P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4650 0 0 {name=l371 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 500 4680 0 0 {name=l372 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 540 4710 0 0 {name=l373 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 540 4680 0 0 {name=l374 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 500 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4680 0 0 {name=MPRO2P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 4650 0 0 {name=l375 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 760 4680 0 0 {name=l376 sig_type=std_logic lab=rst2b}
C {lab_pin.sym} 800 4710 0 0 {name=l377 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 800 4680 0 0 {name=l378 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 760 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4680 0 0 {name=MNRO2N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 4650 0 0 {name=l379 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1020 4680 0 0 {name=l380 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 1060 4710 0 0 {name=l381 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1060 4680 0 0 {name=l382 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1020 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4680 0 0 {name=MPRO2N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 4650 0 0 {name=l383 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1280 4680 0 0 {name=l384 sig_type=std_logic lab=rst2b}
C {lab_pin.sym} 1320 4710 0 0 {name=l385 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1320 4680 0 0 {name=l386 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1280 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4680 0 0 {name=MNRO3P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 4650 0 0 {name=l387 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1540 4680 0 0 {name=l388 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 1580 4710 0 0 {name=l389 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 4680 0 0 {name=l390 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 4725 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 4940 0 0 {name=MPRO3P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 4910 0 0 {name=l391 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1800 4940 0 0 {name=l392 sig_type=std_logic lab=rst3b}
C {lab_pin.sym} 1840 4970 0 0 {name=l393 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 4940 0 0 {name=l394 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 4985 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4940 0 0 {name=MNRO3N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4910 0 0 {name=l395 sig_type=std_logic lab=o3n}
C {lab_pin.sym} -20 4940 0 0 {name=l396 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 20 4970 0 0 {name=l397 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 4940 0 0 {name=l398 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 4985 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4940 0 0 {name=MPRO3N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 4910 0 0 {name=l399 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 240 4940 0 0 {name=l400 sig_type=std_logic lab=rst3b}
C {lab_pin.sym} 280 4970 0 0 {name=l401 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 4940 0 0 {name=l402 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 4985 0 0 0 0.2 0.2 {}
T {equalise} 0 5120 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MNEQI l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 0 {name=l403 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 5200 0 0 {name=l404 sig_type=std_logic lab=eq}
C {lab_pin.sym} 20 5230 0 0 {name=l405 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 5200 0 0 {name=l406 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} -20 5245 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 5200 0 0 {name=MNEQO l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5170 0 0 {name=l407 sig_type=std_logic lab=op}
C {lab_pin.sym} 240 5200 0 0 {name=l408 sig_type=std_logic lab=eq}
C {lab_pin.sym} 280 5230 0 0 {name=l409 sig_type=std_logic lab=on}
C {lab_pin.sym} 280 5200 0 0 {name=l410 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 5245 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5200 0 0 {name=MPEQO l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5170 0 0 {name=l411 sig_type=std_logic lab=op}
C {lab_pin.sym} 500 5200 0 0 {name=l412 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 540 5230 0 0 {name=l413 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 5200 0 0 {name=l414 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 500 5245 0 0 0 0.2 0.2 {}
T {wire loads} 0 5380 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 5460 0 0 {name=CWIP model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 0 5430 0 0 {name=l415 sig_type=std_logic lab=ip}
C {lab_pin.sym} 0 5490 0 0 {name=l416 sig_type=std_logic lab=vss}
T {summing node} 10 5505 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 5460 0 0 {name=CWIN model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 260 5430 0 0 {name=l417 sig_type=std_logic lab=in}
C {lab_pin.sym} 260 5490 0 0 {name=l418 sig_type=std_logic lab=vss}
T {summing node} 270 5505 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 5460 0 0 {name=CWOP model=cparasitic C=300f spiceprefix=X}
C {lab_pin.sym} 520 5430 0 0 {name=l419 sig_type=std_logic lab=op}
C {lab_pin.sym} 520 5490 0 0 {name=l420 sig_type=std_logic lab=vss}
T {OTA output} 530 5505 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 5460 0 0 {name=CWON model=cparasitic C=300f spiceprefix=X}
C {lab_pin.sym} 780 5430 0 0 {name=l421 sig_type=std_logic lab=on}
C {lab_pin.sym} 780 5490 0 0 {name=l422 sig_type=std_logic lab=vss}
T {OTA output} 790 5505 0 0 0 0.2 0.2 {}
