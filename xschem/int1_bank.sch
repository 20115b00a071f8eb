v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int1_bank.sch : integrator 1 feedback banks, Cf1 16 pF} -400 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=ip}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=op}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=bs1}
C {ipin.sym} -400 0 0 0 {name=p6 lab=bs1b}
C {ipin.sym} -400 20 0 0 {name=p7 lab=bs2}
C {ipin.sym} -400 40 0 0 {name=p8 lab=bs2b}
C {ipin.sym} -400 60 0 0 {name=p9 lab=bs3}
C {ipin.sym} -400 80 0 0 {name=p10 lab=bs3b}
C {ipin.sym} -400 100 0 0 {name=p11 lab=bo1}
C {ipin.sym} -400 120 0 0 {name=p12 lab=bo1b}
C {ipin.sym} -400 140 0 0 {name=p13 lab=bo2}
C {ipin.sym} -400 160 0 0 {name=p14 lab=bo2b}
C {ipin.sym} -400 180 0 0 {name=p15 lab=bo3}
C {ipin.sym} -400 200 0 0 {name=p16 lab=bo3b}
C {ipin.sym} -400 220 0 0 {name=p17 lab=pk1}
C {ipin.sym} -400 240 0 0 {name=p18 lab=pk1b}
C {ipin.sym} -400 260 0 0 {name=p19 lab=pk2}
C {ipin.sym} -400 280 0 0 {name=p20 lab=pk2b}
C {ipin.sym} -400 300 0 0 {name=p21 lab=pk3}
C {ipin.sym} -400 320 0 0 {name=p22 lab=pk3b}
C {ipin.sym} -400 340 0 0 {name=p23 lab=eq}
C {ipin.sym} -400 360 0 0 {name=p24 lab=eqb}
C {ipin.sym} -400 380 0 0 {name=p25 lab=rst1}
C {ipin.sym} -400 400 0 0 {name=p26 lab=rst1b}
C {ipin.sym} -400 500 0 0 {name=p31 lab=rst2}
C {ipin.sym} -400 520 0 0 {name=p32 lab=rst2b}
C {ipin.sym} -400 540 0 0 {name=p33 lab=rst3}
C {ipin.sym} -400 560 0 0 {name=p34 lab=rst3b}
C {iopin.sym} -400 420 0 0 {name=p27 lab=vcmi}
C {iopin.sym} -400 440 0 0 {name=p28 lab=vcmo}
C {iopin.sym} -400 460 0 0 {name=p29 lab=vdda}
C {iopin.sym} -400 480 0 0 {name=p30 lab=vss}
T {bank 1 capacitors} 0 -80 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF1P1 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l31 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 0 30 0 0 {name=l32 sig_type=std_logic lab=o1p}
T {unit 4 pF of 4, common-centroid array} 10 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CF1P2 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l33 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 260 30 0 0 {name=l34 sig_type=std_logic lab=o1p}
T {unit 4 pF of 4, common-centroid array} 270 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CF1P3 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l35 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 520 30 0 0 {name=l36 sig_type=std_logic lab=o1p}
T {unit 4 pF of 4, common-centroid array} 530 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CF1P4 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l37 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 780 30 0 0 {name=l38 sig_type=std_logic lab=o1p}
T {unit 4 pF of 4, common-centroid array} 790 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CF1N1 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l39 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1040 30 0 0 {name=l40 sig_type=std_logic lab=o1n}
T {unit 4 pF of 4, common-centroid array} 1050 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CF1N2 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l41 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1300 30 0 0 {name=l42 sig_type=std_logic lab=o1n}
T {unit 4 pF of 4, common-centroid array} 1310 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CF1N3 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l43 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1560 30 0 0 {name=l44 sig_type=std_logic lab=o1n}
T {unit 4 pF of 4, common-centroid array} 1570 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 260 0 0 {name=CF1N4 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1820 290 0 0 {name=l46 sig_type=std_logic lab=o1n}
T {unit 4 pF of 4, common-centroid array} 1830 305 0 0 0 0.2 0.2 {}
T {bank 2 capacitors} 0 440 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CF2P1 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l55 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 0 550 0 0 {name=l56 sig_type=std_logic lab=o2p}
T {unit 4 pF of 4, common-centroid array} 10 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 520 0 0 {name=CF2P2 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 490 0 0 {name=l57 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 260 550 0 0 {name=l58 sig_type=std_logic lab=o2p}
T {unit 4 pF of 4, common-centroid array} 270 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=CF2P3 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 490 0 0 {name=l59 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 520 550 0 0 {name=l60 sig_type=std_logic lab=o2p}
T {unit 4 pF of 4, common-centroid array} 530 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=CF2P4 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l61 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 780 550 0 0 {name=l62 sig_type=std_logic lab=o2p}
T {unit 4 pF of 4, common-centroid array} 790 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=CF2N1 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l63 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1040 550 0 0 {name=l64 sig_type=std_logic lab=o2n}
T {unit 4 pF of 4, common-centroid array} 1050 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 520 0 0 {name=CF2N2 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l65 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1300 550 0 0 {name=l66 sig_type=std_logic lab=o2n}
T {unit 4 pF of 4, common-centroid array} 1310 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 520 0 0 {name=CF2N3 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 490 0 0 {name=l67 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1560 550 0 0 {name=l68 sig_type=std_logic lab=o2n}
T {unit 4 pF of 4, common-centroid array} 1570 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 780 0 0 {name=CF2N4 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l69 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 1820 810 0 0 {name=l70 sig_type=std_logic lab=o2n}
T {unit 4 pF of 4, common-centroid array} 1830 825 0 0 0 0.2 0.2 {}
T {bank 3 capacitors} 0 960 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CF3P1 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l79 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 0 1070 0 0 {name=l80 sig_type=std_logic lab=o3p}
T {unit 4 pF of 4, common-centroid array} 10 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1040 0 0 {name=CF3P2 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1010 0 0 {name=l81 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 260 1070 0 0 {name=l82 sig_type=std_logic lab=o3p}
T {unit 4 pF of 4, common-centroid array} 270 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1040 0 0 {name=CF3P3 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1010 0 0 {name=l83 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 520 1070 0 0 {name=l84 sig_type=std_logic lab=o3p}
T {unit 4 pF of 4, common-centroid array} 530 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1040 0 0 {name=CF3P4 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1010 0 0 {name=l85 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 780 1070 0 0 {name=l86 sig_type=std_logic lab=o3p}
T {unit 4 pF of 4, common-centroid array} 790 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1040 0 0 {name=CF3N1 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l87 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1040 1070 0 0 {name=l88 sig_type=std_logic lab=o3n}
T {unit 4 pF of 4, common-centroid array} 1050 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1040 0 0 {name=CF3N2 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l89 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1300 1070 0 0 {name=l90 sig_type=std_logic lab=o3n}
T {unit 4 pF of 4, common-centroid array} 1310 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1040 0 0 {name=CF3N3 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1010 0 0 {name=l91 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1560 1070 0 0 {name=l92 sig_type=std_logic lab=o3n}
T {unit 4 pF of 4, common-centroid array} 1570 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1300 0 0 {name=CF3N4 model=cap_cmim w=51.590e-6 l=51.590e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l93 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1820 1330 0 0 {name=l94 sig_type=std_logic lab=o3n}
T {unit 4 pF of 4, common-centroid array} 1830 1345 0 0 0 0.2 0.2 {}
T {bank 1 switches} 0 1480 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNBS1P l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l103 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 1560 0 0 {name=l104 sig_type=std_logic lab=bs1}
C {lab_pin.sym} 20 1590 0 0 {name=l105 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 20 1560 0 0 {name=l106 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 1 k at ss} -20 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1560 0 0 {name=MNBS1N l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l107 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 1560 0 0 {name=l108 sig_type=std_logic lab=bs1}
C {lab_pin.sym} 280 1590 0 0 {name=l109 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 280 1560 0 0 {name=l110 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 1 k at ss} 240 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=MNBO1P l=0.35u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l111 sig_type=std_logic lab=on}
C {lab_pin.sym} 500 1560 0 0 {name=l112 sig_type=std_logic lab=bo1}
C {lab_pin.sym} 540 1590 0 0 {name=l113 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 540 1560 0 0 {name=l114 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 500 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1560 0 0 {name=MPBO1P l=0.18u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l115 sig_type=std_logic lab=on}
C {lab_pin.sym} 760 1560 0 0 {name=l116 sig_type=std_logic lab=bo1b}
C {lab_pin.sym} 800 1590 0 0 {name=l117 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 800 1560 0 0 {name=l118 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 760 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1560 0 0 {name=MNBO1N l=0.35u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l119 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 1560 0 0 {name=l120 sig_type=std_logic lab=bo1}
C {lab_pin.sym} 1060 1590 0 0 {name=l121 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1060 1560 0 0 {name=l122 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 1020 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1560 0 0 {name=MPBO1N l=0.18u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1530 0 0 {name=l123 sig_type=std_logic lab=op}
C {lab_pin.sym} 1280 1560 0 0 {name=l124 sig_type=std_logic lab=bo1b}
C {lab_pin.sym} 1320 1590 0 0 {name=l125 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1320 1560 0 0 {name=l126 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 1280 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1560 0 0 {name=MNPK1P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 0 {name=l127 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1540 1560 0 0 {name=l128 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 1580 1590 0 0 {name=l129 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 1560 0 0 {name=l130 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1820 0 0 {name=MPPK1P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1790 0 0 {name=l131 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1800 1820 0 0 {name=l132 sig_type=std_logic lab=pk1b}
C {lab_pin.sym} 1840 1850 0 0 {name=l133 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 1820 0 0 {name=l134 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNPK1N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l135 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -20 1820 0 0 {name=l136 sig_type=std_logic lab=pk1}
C {lab_pin.sym} 20 1850 0 0 {name=l137 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 1820 0 0 {name=l138 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 1865 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1820 0 0 {name=MPPK1N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1790 0 0 {name=l139 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 240 1820 0 0 {name=l140 sig_type=std_logic lab=pk1b}
C {lab_pin.sym} 280 1850 0 0 {name=l141 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 1820 0 0 {name=l142 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 1865 0 0 0 0.2 0.2 {}
T {bank 2 switches} 0 2000 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNBS2P l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l143 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 2080 0 0 {name=l144 sig_type=std_logic lab=bs2}
C {lab_pin.sym} 20 2110 0 0 {name=l145 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 20 2080 0 0 {name=l146 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 1 k at ss} -20 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2080 0 0 {name=MNBS2N l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2050 0 0 {name=l147 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 2080 0 0 {name=l148 sig_type=std_logic lab=bs2}
C {lab_pin.sym} 280 2110 0 0 {name=l149 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 280 2080 0 0 {name=l150 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 1 k at ss} 240 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2080 0 0 {name=MNBO2P l=0.35u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l151 sig_type=std_logic lab=on}
C {lab_pin.sym} 500 2080 0 0 {name=l152 sig_type=std_logic lab=bo2}
C {lab_pin.sym} 540 2110 0 0 {name=l153 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 540 2080 0 0 {name=l154 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 500 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2080 0 0 {name=MPBO2P l=0.18u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l155 sig_type=std_logic lab=on}
C {lab_pin.sym} 760 2080 0 0 {name=l156 sig_type=std_logic lab=bo2b}
C {lab_pin.sym} 800 2110 0 0 {name=l157 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 800 2080 0 0 {name=l158 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 760 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2080 0 0 {name=MNBO2N l=0.35u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l159 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 2080 0 0 {name=l160 sig_type=std_logic lab=bo2}
C {lab_pin.sym} 1060 2110 0 0 {name=l161 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1060 2080 0 0 {name=l162 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 1020 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2080 0 0 {name=MPBO2N l=0.18u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2050 0 0 {name=l163 sig_type=std_logic lab=op}
C {lab_pin.sym} 1280 2080 0 0 {name=l164 sig_type=std_logic lab=bo2b}
C {lab_pin.sym} 1320 2110 0 0 {name=l165 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1320 2080 0 0 {name=l166 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 1280 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2080 0 0 {name=MNPK2P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 0 {name=l167 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1540 2080 0 0 {name=l168 sig_type=std_logic lab=pk2}
C {lab_pin.sym} 1580 2110 0 0 {name=l169 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 2080 0 0 {name=l170 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 2125 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2340 0 0 {name=MPPK2P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2310 0 0 {name=l171 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 1800 2340 0 0 {name=l172 sig_type=std_logic lab=pk2b}
C {lab_pin.sym} 1840 2370 0 0 {name=l173 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 2340 0 0 {name=l174 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNPK2N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l175 sig_type=std_logic lab=o2n}
C {lab_pin.sym} -20 2340 0 0 {name=l176 sig_type=std_logic lab=pk2}
C {lab_pin.sym} 20 2370 0 0 {name=l177 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 2340 0 0 {name=l178 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 2385 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2340 0 0 {name=MPPK2N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2310 0 0 {name=l179 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 240 2340 0 0 {name=l180 sig_type=std_logic lab=pk2b}
C {lab_pin.sym} 280 2370 0 0 {name=l181 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 2340 0 0 {name=l182 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 2385 0 0 0 0.2 0.2 {}
T {bank 3 switches} 0 2520 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNBS3P l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l183 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 2600 0 0 {name=l184 sig_type=std_logic lab=bs3}
C {lab_pin.sym} 20 2630 0 0 {name=l185 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 20 2600 0 0 {name=l186 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 1 k at ss} -20 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MNBS3N l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l187 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 2600 0 0 {name=l188 sig_type=std_logic lab=bs3}
C {lab_pin.sym} 280 2630 0 0 {name=l189 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 280 2600 0 0 {name=l190 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 1 k at ss} 240 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2600 0 0 {name=MNBO3P l=0.35u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 0 {name=l191 sig_type=std_logic lab=on}
C {lab_pin.sym} 500 2600 0 0 {name=l192 sig_type=std_logic lab=bo3}
C {lab_pin.sym} 540 2630 0 0 {name=l193 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 540 2600 0 0 {name=l194 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 500 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2600 0 0 {name=MPBO3P l=0.18u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l195 sig_type=std_logic lab=on}
C {lab_pin.sym} 760 2600 0 0 {name=l196 sig_type=std_logic lab=bo3b}
C {lab_pin.sym} 800 2630 0 0 {name=l197 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 800 2600 0 0 {name=l198 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 760 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2600 0 0 {name=MNBO3N l=0.35u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 0 {name=l199 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 2600 0 0 {name=l200 sig_type=std_logic lab=bo3}
C {lab_pin.sym} 1060 2630 0 0 {name=l201 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 1060 2600 0 0 {name=l202 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 1020 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=MPBO3N l=0.18u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l203 sig_type=std_logic lab=op}
C {lab_pin.sym} 1280 2600 0 0 {name=l204 sig_type=std_logic lab=bo3b}
C {lab_pin.sym} 1320 2630 0 0 {name=l205 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 1320 2600 0 0 {name=l206 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 1 k at ss: NMOS L 0.35 and PMOS L 0.18 give the most conductance per area mid-rail} 1280 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2600 0 0 {name=MNPK3P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2570 0 0 {name=l207 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1540 2600 0 0 {name=l208 sig_type=std_logic lab=pk3}
C {lab_pin.sym} 1580 2630 0 0 {name=l209 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 2600 0 0 {name=l210 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 2645 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2860 0 0 {name=MPPK3P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2830 0 0 {name=l211 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1800 2860 0 0 {name=l212 sig_type=std_logic lab=pk3b}
C {lab_pin.sym} 1840 2890 0 0 {name=l213 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 2860 0 0 {name=l214 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNPK3N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l215 sig_type=std_logic lab=o3n}
C {lab_pin.sym} -20 2860 0 0 {name=l216 sig_type=std_logic lab=pk3}
C {lab_pin.sym} 20 2890 0 0 {name=l217 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 2860 0 0 {name=l218 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 2905 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2860 0 0 {name=MPPK3N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2830 0 0 {name=l219 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 240 2860 0 0 {name=l220 sig_type=std_logic lab=pk3b}
C {lab_pin.sym} 280 2890 0 0 {name=l221 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 2860 0 0 {name=l222 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 2905 0 0 0 0.2 0.2 {}
T {reset} 0 3040 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MNRS1P l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l223 sig_type=std_logic lab=s1p}
C {lab_pin.sym} -20 3120 0 0 {name=l224 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 20 3150 0 0 {name=l225 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 20 3120 0 0 {name=l226 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} -20 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3120 0 0 {name=MNRS1N l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3090 0 0 {name=l227 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 240 3120 0 0 {name=l228 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 280 3150 0 0 {name=l229 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 280 3120 0 0 {name=l230 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 240 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3120 0 0 {name=MNRS2P l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3090 0 0 {name=l231 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 500 3120 0 0 {name=l232 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 540 3150 0 0 {name=l233 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 540 3120 0 0 {name=l234 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 500 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3120 0 0 {name=MNRS2N l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3090 0 0 {name=l235 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 760 3120 0 0 {name=l236 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 800 3150 0 0 {name=l237 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 800 3120 0 0 {name=l238 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 760 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3120 0 0 {name=MNRS3P l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3090 0 0 {name=l239 sig_type=std_logic lab=s3p}
C {lab_pin.sym} 1020 3120 0 0 {name=l240 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 1060 3150 0 0 {name=l241 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1060 3120 0 0 {name=l242 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 1020 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3120 0 0 {name=MNRS3N l=0.15u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3090 0 0 {name=l243 sig_type=std_logic lab=s3n}
C {lab_pin.sym} 1280 3120 0 0 {name=l244 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 1320 3150 0 0 {name=l245 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1320 3120 0 0 {name=l246 sig_type=std_logic lab=vss}
T {NMOS to vcmi, 2 k at ss} 1280 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3120 0 0 {name=MNRO1P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3090 0 0 {name=l247 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1540 3120 0 0 {name=l248 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 1580 3150 0 0 {name=l249 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 3120 0 0 {name=l250 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 3165 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3380 0 0 {name=MPRO1P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3350 0 0 {name=l251 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1800 3380 0 0 {name=l252 sig_type=std_logic lab=rst1b}
C {lab_pin.sym} 1840 3410 0 0 {name=l253 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 3380 0 0 {name=l254 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MNRO1N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l255 sig_type=std_logic lab=o1n}
C {lab_pin.sym} -20 3380 0 0 {name=l256 sig_type=std_logic lab=rst1}
C {lab_pin.sym} 20 3410 0 0 {name=l257 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 3380 0 0 {name=l258 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3380 0 0 {name=MPRO1N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3350 0 0 {name=l259 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 240 3380 0 0 {name=l260 sig_type=std_logic lab=rst1b}
C {lab_pin.sym} 280 3410 0 0 {name=l261 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 3380 0 0 {name=l262 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3380 0 0 {name=MNRO2P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3350 0 0 {name=l263 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 500 3380 0 0 {name=l264 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 540 3410 0 0 {name=l265 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 540 3380 0 0 {name=l266 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 500 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3380 0 0 {name=MPRO2P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3350 0 0 {name=l267 sig_type=std_logic lab=o2p}
C {lab_pin.sym} 760 3380 0 0 {name=l268 sig_type=std_logic lab=rst2b}
C {lab_pin.sym} 800 3410 0 0 {name=l269 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 800 3380 0 0 {name=l270 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 760 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3380 0 0 {name=MNRO2N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3350 0 0 {name=l271 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1020 3380 0 0 {name=l272 sig_type=std_logic lab=rst2}
C {lab_pin.sym} 1060 3410 0 0 {name=l273 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1060 3380 0 0 {name=l274 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1020 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3380 0 0 {name=MPRO2N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3350 0 0 {name=l275 sig_type=std_logic lab=o2n}
C {lab_pin.sym} 1280 3380 0 0 {name=l276 sig_type=std_logic lab=rst2b}
C {lab_pin.sym} 1320 3410 0 0 {name=l277 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1320 3380 0 0 {name=l278 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1280 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3380 0 0 {name=MNRO3P l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3350 0 0 {name=l279 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1540 3380 0 0 {name=l280 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 1580 3410 0 0 {name=l281 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1580 3380 0 0 {name=l282 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1540 3425 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 3640 0 0 {name=MPRO3P l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 3610 0 0 {name=l283 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 1800 3640 0 0 {name=l284 sig_type=std_logic lab=rst3b}
C {lab_pin.sym} 1840 3670 0 0 {name=l285 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 1840 3640 0 0 {name=l286 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 1800 3685 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MNRO3N l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l287 sig_type=std_logic lab=o3n}
C {lab_pin.sym} -20 3640 0 0 {name=l288 sig_type=std_logic lab=rst3}
C {lab_pin.sym} 20 3670 0 0 {name=l289 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 3640 0 0 {name=l290 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} -20 3685 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3640 0 0 {name=MPRO3N l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3610 0 0 {name=l291 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 240 3640 0 0 {name=l292 sig_type=std_logic lab=rst3b}
C {lab_pin.sym} 280 3670 0 0 {name=l293 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 280 3640 0 0 {name=l294 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 3685 0 0 0 0.2 0.2 {}
T {equalise} 0 3820 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNEQI l=0.2u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l295 sig_type=std_logic lab=ip}
C {lab_pin.sym} -20 3900 0 0 {name=l296 sig_type=std_logic lab=eq}
C {lab_pin.sym} 20 3930 0 0 {name=l297 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 3900 0 0 {name=l298 sig_type=std_logic lab=vss}
T {NMOS at the summing node 0.12-0.45 V, 2 k at ss} -20 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3900 0 0 {name=MNEQO l=0.35u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3870 0 0 {name=l299 sig_type=std_logic lab=op}
C {lab_pin.sym} 240 3900 0 0 {name=l300 sig_type=std_logic lab=eq}
C {lab_pin.sym} 280 3930 0 0 {name=l301 sig_type=std_logic lab=on}
C {lab_pin.sym} 280 3900 0 0 {name=l302 sig_type=std_logic lab=vss}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 240 3945 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3900 0 0 {name=MPEQO l=0.18u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3870 0 0 {name=l303 sig_type=std_logic lab=op}
C {lab_pin.sym} 500 3900 0 0 {name=l304 sig_type=std_logic lab=eqb}
C {lab_pin.sym} 540 3930 0 0 {name=l305 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 3900 0 0 {name=l306 sig_type=std_logic lab=vdda}
T {TG, 0.25-0.83 V, 2 k at ss, half the 1 k gate} 500 3945 0 0 0 0.2 0.2 {}
