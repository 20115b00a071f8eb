v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb.sch : switched-capacitor common-mode feedback} -400 -200 0 0 0 0.5 0.5 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=op}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=on}
C {opin.sym} -400 -60 0 0 {name=p3 lab=cmfb}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=vcmo}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=vbref}
C {ipin.sym} -400 0 0 0 {name=p6 lab=phi1}
C {ipin.sym} -400 20 0 0 {name=p7 lab=phi1b}
C {ipin.sym} -400 40 0 0 {name=p8 lab=phi2}
C {ipin.sym} -400 60 0 0 {name=p9 lab=phi2b}
C {iopin.sym} -400 80 0 0 {name=p10 lab=vdda}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vss}
T {sensing and refresh capacitors} 0 -80 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l12 sig_type=std_logic lab=op}
C {lab_pin.sym} 0 30 0 0 {name=l13 sig_type=std_logic lab=cmfb}
T {Cs 200 fF, holds the common mode through the idle slot} 10 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=CSN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l14 sig_type=std_logic lab=on}
C {lab_pin.sym} 260 30 0 0 {name=l15 sig_type=std_logic lab=cmfb}
T {Cs 200 fF, holds the common mode through the idle slot} 270 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CRP model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l16 sig_type=std_logic lab=tp}
C {lab_pin.sym} 520 30 0 0 {name=l17 sig_type=std_logic lab=bp}
T {Cr 100 fF, Cs/2 refresh, 6.4 M averaged} 530 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CRN model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l18 sig_type=std_logic lab=tn}
C {lab_pin.sym} 780 30 0 0 {name=l19 sig_type=std_logic lab=bn}
T {Cr 100 fF, Cs/2 refresh, 6.4 M averaged} 790 45 0 0 0 0.2 0.2 {}
T {phi1 charge to vcmo - vbref} 0 180 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l20 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 20 290 0 0 {name=l22 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 20 260 0 0 {name=l23 sig_type=std_logic lab=vss}
T {TG at vcmo, minimum size for 100 fF} -20 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MP1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l24 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 240 260 0 0 {name=l25 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 280 290 0 0 {name=l26 sig_type=std_logic lab=tp}
C {lab_pin.sym} 280 260 0 0 {name=l27 sig_type=std_logic lab=vdda}
T {TG at vcmo, minimum size for 100 fF} 240 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l28 sig_type=std_logic lab=tn}
C {lab_pin.sym} 500 260 0 0 {name=l29 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 540 290 0 0 {name=l30 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 540 260 0 0 {name=l31 sig_type=std_logic lab=vss}
T {TG at vcmo, minimum size for 100 fF} 500 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MP1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l32 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 760 260 0 0 {name=l33 sig_type=std_logic lab=phi1b}
C {lab_pin.sym} 800 290 0 0 {name=l34 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 260 0 0 {name=l35 sig_type=std_logic lab=vdda}
T {TG at vcmo, minimum size for 100 fF} 760 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MR1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l36 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 260 0 0 {name=l37 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1060 290 0 0 {name=l38 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1060 260 0 0 {name=l39 sig_type=std_logic lab=vss}
T {NMOS at vbref 0.36 V, minimum size} 1020 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MR1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l40 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1280 260 0 0 {name=l41 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1320 290 0 0 {name=l42 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1320 260 0 0 {name=l43 sig_type=std_logic lab=vss}
T {NMOS at vbref 0.36 V, minimum size} 1280 305 0 0 0 0.2 0.2 {}
T {phi2 share with the sensing capacitors} 0 440 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l44 sig_type=std_logic lab=tp}
C {lab_pin.sym} -20 520 0 0 {name=l45 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 20 550 0 0 {name=l46 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 520 0 0 {name=l47 sig_type=std_logic lab=vss}
T {TG over the output swing, minimum size} -20 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MP2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l48 sig_type=std_logic lab=op}
C {lab_pin.sym} 240 520 0 0 {name=l49 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 280 550 0 0 {name=l50 sig_type=std_logic lab=tp}
C {lab_pin.sym} 280 520 0 0 {name=l51 sig_type=std_logic lab=vdda}
T {TG over the output swing, minimum size} 240 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l52 sig_type=std_logic lab=tn}
C {lab_pin.sym} 500 520 0 0 {name=l53 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 540 550 0 0 {name=l54 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 520 0 0 {name=l55 sig_type=std_logic lab=vss}
T {TG over the output swing, minimum size} 500 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=MP2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l56 sig_type=std_logic lab=on}
C {lab_pin.sym} 760 520 0 0 {name=l57 sig_type=std_logic lab=phi2b}
C {lab_pin.sym} 800 550 0 0 {name=l58 sig_type=std_logic lab=tn}
C {lab_pin.sym} 800 520 0 0 {name=l59 sig_type=std_logic lab=vdda}
T {TG over the output swing, minimum size} 760 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MR2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l60 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1020 520 0 0 {name=l61 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1060 550 0 0 {name=l62 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1060 520 0 0 {name=l63 sig_type=std_logic lab=vss}
T {NMOS at cmfb near vbref, minimum size} 1020 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=MR2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l64 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1280 520 0 0 {name=l65 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1320 550 0 0 {name=l66 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1320 520 0 0 {name=l67 sig_type=std_logic lab=vss}
T {NMOS at cmfb near vbref, minimum size} 1280 565 0 0 0 0.2 0.2 {}
