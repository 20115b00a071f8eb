v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch : StrongARM comparator with SR latch} -400 -200 0 0 0.5 0.5 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=in}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -40 0 0 {name=p4 lab=q}
C {opin.sym} -400 -20 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 20 0 0 {name=p7 lab=vss}
T {StrongARM input and tail} 0 -80 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {strong tail, the decision is set by the pair} -20 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIP l=0.2u w=3.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=dip}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=ip}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {narrower than MIN, gives vos of about +5 mV} 380 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MIN l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l16 sig_type=std_logic lab=din}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {L 0.2 um keeps random offset near 2 mV} 780 45 0 0 0 0.2 0.2 {}
T {regeneration and reset} 0 180 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l20 sig_type=std_logic lab=oip}
C {lab_pin.sym} -20 260 0 0 {name=l21 sig_type=std_logic lab=oin}
C {lab_pin.sym} 20 290 0 0 {name=l22 sig_type=std_logic lab=dip}
C {lab_pin.sym} 20 260 0 0 {name=l23 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, minimum L for speed} -20 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MNLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l24 sig_type=std_logic lab=oin}
C {lab_pin.sym} 380 260 0 0 {name=l25 sig_type=std_logic lab=oip}
C {lab_pin.sym} 420 290 0 0 {name=l26 sig_type=std_logic lab=din}
C {lab_pin.sym} 420 260 0 0 {name=l27 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, minimum L for speed} 380 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MPLP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l28 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 260 0 0 {name=l29 sig_type=std_logic lab=oin}
C {lab_pin.sym} 820 290 0 0 {name=l30 sig_type=std_logic lab=oip}
C {lab_pin.sym} 820 260 0 0 {name=l31 sig_type=std_logic lab=vdda}
T {cross-coupled PMOS, holds the decision while clk is high} 780 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPLN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 260 0 0 {name=l33 sig_type=std_logic lab=oip}
C {lab_pin.sym} 1220 290 0 0 {name=l34 sig_type=std_logic lab=oin}
C {lab_pin.sym} 1220 260 0 0 {name=l35 sig_type=std_logic lab=vdda}
T {cross-coupled PMOS, holds the decision while clk is high} 1180 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 260 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 290 0 0 {name=l38 sig_type=std_logic lab=oip}
C {lab_pin.sym} 1620 260 0 0 {name=l39 sig_type=std_logic lab=vdda}
T {reset, charges oip within the low phase} 1580 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=MRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 260 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 290 0 0 {name=l42 sig_type=std_logic lab=oin}
C {lab_pin.sym} 2020 260 0 0 {name=l43 sig_type=std_logic lab=vdda}
T {reset, charges oin within the low phase} 1980 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MEQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l44 sig_type=std_logic lab=dip}
C {lab_pin.sym} 2380 260 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2420 290 0 0 {name=l46 sig_type=std_logic lab=din}
C {lab_pin.sym} 2420 260 0 0 {name=l47 sig_type=std_logic lab=vdda}
T {equalises dip and din, clears the last decision} 2380 305 0 0 0 0.2 0.2 {}
T {SR latch} 0 440 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=oip}
C {lab_pin.sym} 20 550 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 520 0 0 {name=l51 sig_type=std_logic lab=vdda}
T {small NAND, light equal load on oip and oin} -20 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MPQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 520 0 0 {name=l53 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 550 0 0 {name=l54 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 520 0 0 {name=l55 sig_type=std_logic lab=vdda}
T {small NAND} 380 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MNQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l56 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 520 0 0 {name=l57 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 550 0 0 {name=l58 sig_type=std_logic lab=xq}
C {lab_pin.sym} 820 520 0 0 {name=l59 sig_type=std_logic lab=vss}
T {small NAND} 780 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MNQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l60 sig_type=std_logic lab=xq}
C {lab_pin.sym} 1180 520 0 0 {name=l61 sig_type=std_logic lab=oip}
C {lab_pin.sym} 1220 550 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l63 sig_type=std_logic lab=vss}
T {oip on the grounded NMOS, so its load does not follow q} 1180 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MPQB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l64 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 520 0 0 {name=l65 sig_type=std_logic lab=oin}
C {lab_pin.sym} 1620 550 0 0 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1620 520 0 0 {name=l67 sig_type=std_logic lab=vdda}
T {small NAND, light equal load on oip and oin} 1580 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 520 0 0 {name=MPQB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l68 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1980 520 0 0 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 2020 550 0 0 {name=l70 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2020 520 0 0 {name=l71 sig_type=std_logic lab=vdda}
T {small NAND} 1980 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=MNQB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 0 {name=l72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2380 520 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 2420 550 0 0 {name=l74 sig_type=std_logic lab=xqb}
C {lab_pin.sym} 2420 520 0 0 {name=l75 sig_type=std_logic lab=vss}
T {small NAND} 2380 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 520 0 0 {name=MNQB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 490 0 0 {name=l76 sig_type=std_logic lab=xqb}
C {lab_pin.sym} 2780 520 0 0 {name=l77 sig_type=std_logic lab=oin}
C {lab_pin.sym} 2820 550 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 520 0 0 {name=l79 sig_type=std_logic lab=vss}
T {oin on the grounded NMOS, so its load does not follow qb} 2780 565 0 0 0 0.2 0.2 {}
T {oip falls when v(ip) - v(in) exceeds vos, which sets q. Both outputs stay high while clk is low, so the latch holds q for the rest of the slot.} 0 720 0 0 0 0.3 0.3 {}
T {estimated wire loads} 0 900 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWOIP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l200 sig_type=std_logic lab=oip}
C {lab_pin.sym} 0 1030 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=CWOIN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l202 sig_type=std_logic lab=oin}
C {lab_pin.sym} 200 1030 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=CWDIP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l204 sig_type=std_logic lab=dip}
C {lab_pin.sym} 400 1030 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CWDIN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l206 sig_type=std_logic lab=din}
C {lab_pin.sym} 600 1030 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=CWQ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l208 sig_type=std_logic lab=q}
C {lab_pin.sym} 800 1030 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=CWQB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l210 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1000 1030 0 0 {name=l211 sig_type=std_logic lab=vss}
T {latch and StrongARM nodes, equal on both sides} 0 1050 0 0 0 0.2 0.2 {}
