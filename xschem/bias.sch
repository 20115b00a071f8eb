v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch : constant-gm bias, start-up and dividers} -400 -200 0 0 0.5 0.5 {}
C {opin.sym} -400 -100 0 0 {name=p1 lab=ibias1}
C {opin.sym} -400 -80 0 0 {name=p2 lab=ibias2}
C {opin.sym} -400 -60 0 0 {name=p3 lab=vbref}
C {opin.sym} -400 -40 0 0 {name=p4 lab=vcmi}
C {opin.sym} -400 -20 0 0 {name=p5 lab=vcmo}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 20 0 0 {name=p7 lab=vss}
T {constant-gm core} 0 -80 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {unit 2/1, same as the vbref diode so ng sits at vbref} -20 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 0 0 0 {name=l13 sig_type=std_logic lab=ng}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=ns}
C {lab_pin.sym} 420 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {K = 4 times MN1, sets gm = (1 - 1/sqrt K) 2/RS} 380 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RS w=1e-6 l=64.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l16 sig_type=std_logic lab=ns}
C {lab_pin.sym} 800 30 0 0 {name=l17 sig_type=std_logic lab=vss}
T {16.7 k for 5 uA at tt, w 1 um for matching} 780 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 30 0 0 {name=l20 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1220 0 0 0 {name=l21 sig_type=std_logic lab=vdda}
T {unit mirror, L 2 um for output resistance} 1180 45 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP4 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1580 0 0 0 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 30 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 0 0 0 {name=l25 sig_type=std_logic lab=vdda}
T {unit mirror diode, Vsg 0.55 V leaves 0.4 V at 1.08 V} 1580 45 0 0 0 0.2 0.2 {}
T {outputs} 0 180 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP5 l=2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l30 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 260 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 290 0 0 {name=l32 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 20 260 0 0 {name=l33 sig_type=std_logic lab=vdda}
T {3 units, 15 uA to OTA1} -20 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MP6 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 260 0 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 290 0 0 {name=l36 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 420 260 0 0 {name=l37 sig_type=std_logic lab=vdda}
T {1 unit, 5 uA to OTA2} 380 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MP7 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l38 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 260 0 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 290 0 0 {name=l40 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 820 260 0 0 {name=l41 sig_type=std_logic lab=vdda}
T {1 unit, 5 uA into the vbref diode} 780 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MN8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l42 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1180 260 0 0 {name=l43 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 1220 290 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l45 sig_type=std_logic lab=vss}
T {2/1 at 5 uA, the OTA sinks scale from it at 0.4 um per uA} 1180 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 260 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l46 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 1600 290 0 0 {name=l47 sig_type=std_logic lab=vss}
T {route to OTA1} 1580 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 260 0 0 {name=CW2 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 2000 230 0 0 {name=l48 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 2000 290 0 0 {name=l49 sig_type=std_logic lab=vss}
T {route to OTA2} 1980 305 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 260 0 0 {name=CW3 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 2400 230 0 0 {name=l50 sig_type=std_logic lab=vbref}
C {lab_pin.sym} 2400 290 0 0 {name=l51 sig_type=std_logic lab=vss}
T {route to both CMFB cells} 2380 305 0 0 0 0.2 0.2 {}
T {start-up} 0 440 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP12 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 520 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l54 sig_type=std_logic lab=start}
C {lab_pin.sym} 20 520 0 0 {name=l55 sig_type=std_logic lab=vdda}
T {always on, 0.11 to 0.18 uA sets the release threshold} -20 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MN13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l56 sig_type=std_logic lab=start}
C {lab_pin.sym} 380 520 0 0 {name=l57 sig_type=std_logic lab=ng}
C {lab_pin.sym} 420 550 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 520 0 0 {name=l59 sig_type=std_logic lab=vss}
T {copy of MN1, releases above the pull-up current} 380 565 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MN14 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l60 sig_type=std_logic lab=pg}
C {lab_pin.sym} 780 520 0 0 {name=l61 sig_type=std_logic lab=start}
C {lab_pin.sym} 820 550 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l75 sig_type=std_logic lab=vss}
T {pulls pg low, narrow for 6 nA of leakage at fast} 780 565 0 0 0 0.2 0.2 {}
T {common-mode dividers} 0 700 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RD1 w=1e-6 l=57.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l62 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 810 0 0 {name=l63 sig_type=std_logic lab=vtop}
T {15 k, 20 uA string} -20 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 780 0 0 {name=RD2 w=1e-6 l=57.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 750 0 0 {name=l64 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 400 810 0 0 {name=l65 sig_type=std_logic lab=vcmo}
T {15 k} 380 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 780 0 0 {name=RD3 w=1e-6 l=57.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 750 0 0 {name=l66 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 800 810 0 0 {name=l67 sig_type=std_logic lab=vcmi}
T {15 k} 780 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 780 0 0 {name=RD4 w=1e-6 l=57.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 750 0 0 {name=l68 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1200 810 0 0 {name=l69 sig_type=std_logic lab=vss}
T {15 k} 1180 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 780 0 0 {name=CI model=cap_cmim w=81.57e-6 l=81.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l70 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1600 810 0 0 {name=l71 sig_type=std_logic lab=vss}
T {10 pF against kicks of 24 pF of Cs1} 1580 825 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 780 0 0 {name=CO model=cap_cmim w=81.57e-6 l=81.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 750 0 0 {name=l72 sig_type=std_logic lab=vcmo}
C {lab_pin.sym} 2000 810 0 0 {name=l73 sig_type=std_logic lab=vss}
T {10 pF against bank and CMFB kicks} 1980 825 0 0 0 0.2 0.2 {}
T {The start-up acts on pg. MP12 holds start at vdda while the core is off, so MN14 pulls pg low at any supply ramp.} 0 960 0 0 0 0.3 0.3 {}
T {Once MN13 carries more than MP12 supplies, start falls to a few mV and MN14 is off. MP12's current is all that remains.} 0 990 0 0 0 0.3 0.3 {}
T {RS alone sets the reference. ibias1 reads 15.0 uA at tt, 9.16 uA at slow and 22.5 uA at fast (bias_start, schematic).} 0 1020 0 0 0 0.3 0.3 {}
