v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mux.sch : three-to-one transmission-gate mux} -400 -200 0 0 0.5 0.5 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=a1p}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=a1n}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=a2p}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=a2n}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=a3p}
C {iopin.sym} -400 0 0 0 {name=p6 lab=a3n}
C {iopin.sym} -400 20 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 60 0 0 {name=p9 lab=sel1}
C {ipin.sym} -400 80 0 0 {name=p10 lab=sel1b}
C {ipin.sym} -400 100 0 0 {name=p11 lab=sel2}
C {ipin.sym} -400 120 0 0 {name=p12 lab=sel2b}
C {ipin.sym} -400 140 0 0 {name=p13 lab=sel3}
C {ipin.sym} -400 160 0 0 {name=p14 lab=sel3b}
C {iopin.sym} -400 180 0 0 {name=p15 lab=vdda}
C {iopin.sym} -400 200 0 0 {name=p16 lab=vss}
T {channel 1} 0 -80 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1P l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=a1p}
C {lab_pin.sym} -20 0 0 0 {name=l18 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} -20 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1P l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l21 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 240 0 0 0 {name=l22 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 280 30 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 240 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1N l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l25 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 500 0 0 0 {name=l26 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 540 30 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 500 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP1N l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l29 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 760 0 0 0 {name=l30 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 800 30 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 0 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 760 45 0 0 0 0.2 0.2 {}
T {channel 2} 0 180 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2P l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=a2p}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 20 290 0 0 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} -20 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MP2P l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l37 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 240 260 0 0 {name=l38 sig_type=std_logic lab=sel2b}
C {lab_pin.sym} 280 290 0 0 {name=l39 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 260 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 240 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN2N l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l41 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 500 260 0 0 {name=l42 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 540 290 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 500 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MP2N l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l45 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 760 260 0 0 {name=l46 sig_type=std_logic lab=sel2b}
C {lab_pin.sym} 800 290 0 0 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 260 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 760 305 0 0 0 0.2 0.2 {}
T {channel 3} 0 440 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN3P l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=a3p}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} -20 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MP3P l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l53 sig_type=std_logic lab=a3p}
C {lab_pin.sym} 240 520 0 0 {name=l54 sig_type=std_logic lab=sel3b}
C {lab_pin.sym} 280 550 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 520 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 240 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MN3N l=0.2u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l57 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 500 520 0 0 {name=l58 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 540 550 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 520 0 0 {name=l60 sig_type=std_logic lab=vss}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 500 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=MP3N l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l61 sig_type=std_logic lab=a3n}
C {lab_pin.sym} 760 520 0 0 {name=l62 sig_type=std_logic lab=sel3b}
C {lab_pin.sym} 800 550 0 0 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 520 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {TG, 0.12-0.45 V settled, 1 k at ss, PMOS for the brief plate swing} 760 565 0 0 0 0.2 0.2 {}
