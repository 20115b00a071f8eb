v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch : chopped folded-cascode OTA, PMOS input pair} -400 -200 0 0 0 0.5 0.5 {}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -80 0 0 {name=p2 lab=in}
C {opin.sym} -400 -60 0 0 {name=p3 lab=op}
C {opin.sym} -400 -40 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=cmfb}
C {ipin.sym} -400 0 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 20 0 0 {name=p9 lab=chop}
C {ipin.sym} -400 40 0 0 {name=p10 lab=chopb}
C {iopin.sym} -400 60 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
T {bias} 0 -80 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=8u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {ibias diode, 15 uA, wide so the sinks run at Vdsat 0.15 V at tt} -20 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNM l=8u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {half of ibias into the top-source diode} 240 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPB l=4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 30 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {top-source diode, 8 uA, same L and finger as MPSP} 500 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNT l=8u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l21 sig_type=std_logic lab=pt}
C {lab_pin.sym} 760 0 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {half of ibias into the tail diode} 760 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPTB l=2u w=15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 0 0 0 {name=l26 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1060 30 0 0 {name=l27 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1060 0 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {tail diode, 1:12 to MPT} 1020 45 0 0 0 0.2 0.2 {}
T {cascode bias} 0 180 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNCM l=8u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {half of ibias, so MPCB runs at the cascodes' density} -20 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MPCB l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l33 sig_type=std_logic lab=px}
C {lab_pin.sym} 240 260 0 0 {name=l34 sig_type=std_logic lab=pc}
C {lab_pin.sym} 280 290 0 0 {name=l35 sig_type=std_logic lab=pc}
C {lab_pin.sym} 280 260 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {replica of two MPCP fingers at their current density} 240 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPNC l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 260 0 0 {name=l38 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 290 0 0 {name=l39 sig_type=std_logic lab=nc}
C {lab_pin.sym} 540 260 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {half of MPB, so MNCB runs at the cascodes' density} 500 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MNCB l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l41 sig_type=std_logic lab=nc}
C {lab_pin.sym} 760 260 0 0 {name=l42 sig_type=std_logic lab=nc}
C {lab_pin.sym} 800 290 0 0 {name=l43 sig_type=std_logic lab=nx}
C {lab_pin.sym} 800 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {replica of MNCP at its current density, L 1 as the cascodes} 760 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNCX l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l97 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1020 260 0 0 {name=l98 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1060 290 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l100 sig_type=std_logic lab=vss}
T {in triode, holds the folding nodes a little above the sinks' Vdsat} 1020 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MPCX l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 260 0 0 {name=l102 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1320 290 0 0 {name=l103 sig_type=std_logic lab=px}
C {lab_pin.sym} 1320 260 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {in triode, holds the top sources a little above their Vdsat} 1280 305 0 0 0 0.2 0.2 {}
T {input pair and tail} 0 440 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPT l=2u w=180u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 520 0 0 {name=l46 sig_type=std_logic lab=pt}
C {lab_pin.sym} 20 550 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 520 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {100 uA at tt, 59 at slow, 0.2 V above Vdsat at slow} -20 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MPIP l=1u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 240 520 0 0 {name=l50 sig_type=std_logic lab=gp}
C {lab_pin.sym} 280 550 0 0 {name=l51 sig_type=std_logic lab=fn}
C {lab_pin.sym} 280 520 0 0 {name=l52 sig_type=std_logic lab=tail}
T {50 uA, gm/id 22 at tt, 360 um2 of gate for less carry-over, L 1 um for the Metal3 stub pitch} 240 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MPIN l=1u w=360u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 520 0 0 {name=l54 sig_type=std_logic lab=gn}
C {lab_pin.sym} 540 550 0 0 {name=l55 sig_type=std_logic lab=fp}
C {lab_pin.sym} 540 520 0 0 {name=l56 sig_type=std_logic lab=tail}
T {50 uA, gm/id 22 at tt, 360 um2 of gate for less carry-over, L 1 um for the Metal3 stub pitch} 500 565 0 0 0 0.2 0.2 {}
T {folded branches} 0 700 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPSP l=4u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 780 0 0 {name=l58 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 810 0 0 {name=l59 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 780 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {49 uA, half the tail for equal slew, 38 mV above Vdsat at slow} -20 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MPSN l=4u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 240 780 0 0 {name=l62 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 810 0 0 {name=l63 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 780 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {49 uA, half the tail for equal slew, 38 mV above Vdsat at slow} 240 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MPCP l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l65 sig_type=std_logic lab=sp}
C {lab_pin.sym} 500 780 0 0 {name=l66 sig_type=std_logic lab=pc}
C {lab_pin.sym} 540 810 0 0 {name=l67 sig_type=std_logic lab=op}
C {lab_pin.sym} 540 780 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {PMOS cascode, gm/id 14 at tt, 0.22 V above Vdsat} 500 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MPCN l=1u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l69 sig_type=std_logic lab=sn}
C {lab_pin.sym} 760 780 0 0 {name=l70 sig_type=std_logic lab=pc}
C {lab_pin.sym} 800 810 0 0 {name=l71 sig_type=std_logic lab=on}
C {lab_pin.sym} 800 780 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {PMOS cascode, gm/id 14 at tt, 0.22 V above Vdsat} 760 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MNCP l=1u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l73 sig_type=std_logic lab=op}
C {lab_pin.sym} 1020 780 0 0 {name=l74 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1060 810 0 0 {name=l75 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1060 780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {NMOS cascode, L 1 keeps its Cgs off the folding node, gm/id 20 at tt} 1020 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MNCN l=1u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l77 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 780 0 0 {name=l78 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1320 810 0 0 {name=l79 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1320 780 0 0 {name=l80 sig_type=std_logic lab=vss}
T {NMOS cascode, L 1 keeps its Cgs off the folding node, gm/id 20 at tt} 1280 825 0 0 0 0.2 0.2 {}
T {current sinks} 0 960 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNSP l=8u w=260u ng=65 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l81 sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1070 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l84 sig_type=std_logic lab=vss}
T {fixed sink, 81 uA at tt, 65 mV above Vdsat at slow} -20 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=MNSN l=8u w=260u ng=65 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l85 sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 1040 0 0 {name=l86 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 1070 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l88 sig_type=std_logic lab=vss}
T {fixed sink, 81 uA at tt, 65 mV above Vdsat at slow} 240 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=MNFP l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l89 sig_type=std_logic lab=fp}
C {lab_pin.sym} 500 1040 0 0 {name=l90 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 540 1070 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l92 sig_type=std_logic lab=vss}
T {cmfb sink, 18 uA at tt, a fifth of the sink so the output common mode recovers fast} 500 1085 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1040 0 0 {name=MNFN l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l93 sig_type=std_logic lab=fn}
C {lab_pin.sym} 760 1040 0 0 {name=l94 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 800 1070 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1040 0 0 {name=l96 sig_type=std_logic lab=vss}
T {cmfb sink, 18 uA at tt, a fifth of the sink so the output common mode recovers fast} 760 1085 0 0 0 0.2 0.2 {}
T {input chopper} 0 1220 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MCIP l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l200 sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 1300 0 0 {name=l201 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 20 1330 0 0 {name=l202 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 1300 0 0 {name=l203 sig_type=std_logic lab=vss}
T {gate switch, about 50 ohm at slow with the summing nodes at vcmi} -20 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1300 0 0 {name=MCIN l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l204 sig_type=std_logic lab=gn}
C {lab_pin.sym} 240 1300 0 0 {name=l205 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 280 1330 0 0 {name=l206 sig_type=std_logic lab=in}
C {lab_pin.sym} 280 1300 0 0 {name=l207 sig_type=std_logic lab=vss}
T {gate switch, about 50 ohm at slow with the summing nodes at vcmi} 240 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MCXP l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l208 sig_type=std_logic lab=gn}
C {lab_pin.sym} 500 1300 0 0 {name=l209 sig_type=std_logic lab=chop}
C {lab_pin.sym} 540 1330 0 0 {name=l210 sig_type=std_logic lab=ip}
C {lab_pin.sym} 540 1300 0 0 {name=l211 sig_type=std_logic lab=vss}
T {gate switch, about 50 ohm at slow with the summing nodes at vcmi} 500 1345 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1300 0 0 {name=MCXN l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l212 sig_type=std_logic lab=gp}
C {lab_pin.sym} 760 1300 0 0 {name=l213 sig_type=std_logic lab=chop}
C {lab_pin.sym} 800 1330 0 0 {name=l214 sig_type=std_logic lab=in}
C {lab_pin.sym} 800 1300 0 0 {name=l215 sig_type=std_logic lab=vss}
T {gate switch, about 50 ohm at slow with the summing nodes at vcmi} 760 1345 0 0 0 0.2 0.2 {}
T {folding-node chopper} 0 1480 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MCFP l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l216 sig_type=std_logic lab=foldp}
C {lab_pin.sym} -20 1560 0 0 {name=l217 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 20 1590 0 0 {name=l218 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 1560 0 0 {name=l219 sig_type=std_logic lab=vss}
T {folding switch, 40 to 51 ohm carrying the cascode current} -20 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1560 0 0 {name=MCFN l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1530 0 0 {name=l220 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 240 1560 0 0 {name=l221 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 280 1590 0 0 {name=l222 sig_type=std_logic lab=fn}
C {lab_pin.sym} 280 1560 0 0 {name=l223 sig_type=std_logic lab=vss}
T {folding switch, 40 to 51 ohm carrying the cascode current} 240 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1560 0 0 {name=MCGP l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 0 {name=l224 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 500 1560 0 0 {name=l225 sig_type=std_logic lab=chop}
C {lab_pin.sym} 540 1590 0 0 {name=l226 sig_type=std_logic lab=fp}
C {lab_pin.sym} 540 1560 0 0 {name=l227 sig_type=std_logic lab=vss}
T {folding switch, 40 to 51 ohm carrying the cascode current} 500 1605 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1560 0 0 {name=MCGN l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l228 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 760 1560 0 0 {name=l229 sig_type=std_logic lab=chop}
C {lab_pin.sym} 800 1590 0 0 {name=l230 sig_type=std_logic lab=fn}
C {lab_pin.sym} 800 1560 0 0 {name=l231 sig_type=std_logic lab=vss}
T {folding switch, 40 to 51 ohm carrying the cascode current} 760 1605 0 0 0 0.2 0.2 {}
