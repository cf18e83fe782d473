v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------} -200 -620 0 0 0.3 0.3 {}
T {buffer.sch  Two-stage unity-gain output buffer, one per side} -200 -600 0 0 0.3 0.3 {}
T {--------------------------------------------------------} -200 -580 0 0 0.3 0.3 {}
C {iopin.sym} -200 -520 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 -490 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -460 0 0 {name=p3 lab=outp}
C {iopin.sym} -200 -430 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -400 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 -370 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 -340 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -310 0 0 {name=p8 lab=vss}
T {side p} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3p l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=d1p}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=d1p}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {mirror, area for flicker, VSG leaves M1 headroom} 70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M4p l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=d1p}
C {lab_pin.sym} 320 -270 0 1 {name=l7 lab=o1p}
C {lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1p l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=d1p}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=tailp}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=vss}
T {feedback side, three times M2 area for flicker} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M2p l=1u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l13 lab=o1p}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 320 -70 0 1 {name=l15 lab=tailp}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=vss}
T {input, weak inversion, area held by 50 fF load} 370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M5ap l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=tailp}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
T {two units, 28 uA tail} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M5bp l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l21 lab=tailp}
C {lab_pin.sym} 280 100 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 320 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=M6p l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 730 -300 0 0 {name=l26 lab=o1p}
C {lab_pin.sym} 770 -270 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 770 -300 0 1 {name=l28 lab=vdd}
T {wide for gm at 10.5 uA, sets second pole} 820 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=M7ap l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 730 100 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 770 130 0 1 {name=l31 lab=s7p}
C {lab_pin.sym} 770 100 0 1 {name=l32 lab=vss}
T {stacks of two and four units, 10.5 uA sink} 820 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=M7bp l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l33 lab=s7p}
C {lab_pin.sym} 730 250 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 770 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 770 250 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 100 0 0 {name=M7cp l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 70 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 930 100 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 970 130 0 1 {name=l39 lab=u7p}
C {lab_pin.sym} 970 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 250 0 0 {name=M7dp l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 220 0 1 {name=l41 lab=u7p}
C {lab_pin.sym} 930 250 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 970 280 0 1 {name=l43 lab=w7p}
C {lab_pin.sym} 970 250 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=M7ep l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 370 0 1 {name=l45 lab=w7p}
C {lab_pin.sym} 930 400 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 970 430 0 1 {name=l47 lab=y7p}
C {lab_pin.sym} 970 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 550 0 0 {name=M7fp l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 520 0 1 {name=l49 lab=y7p}
C {lab_pin.sym} 930 550 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 970 580 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 970 550 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1250 -300 0 0 {name=Ccp model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -330 0 1 {name=l53 lab=o1p}
C {lab_pin.sym} 1250 -270 0 1 {name=l54 lab=zp}
T {Miller, 5.4 pF, with M2 sets the unity-gain frequency} 1290 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 -150 0 0 {name=Rzp w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -180 0 1 {name=l55 lab=zp}
C {lab_pin.sym} 1250 -120 0 1 {name=l56 lab=outp}
T {about 8 kOhm, zero near the second pole} 1290 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 50 0 0 {name=Cp1p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1250 20 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 1250 80 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 50 0 0 {name=Cp2p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1350 20 0 1 {name=l59 lab=o1p}
C {lab_pin.sym} 1350 80 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 50 0 0 {name=Cp3p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1450 20 0 1 {name=l61 lab=inp}
C {lab_pin.sym} 1450 80 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 200 0 0 {name=Cp4p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1150 170 0 1 {name=l63 lab=tailp}
C {lab_pin.sym} 1150 230 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 200 0 0 {name=Cp5p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1250 170 0 1 {name=l65 lab=d1p}
C {lab_pin.sym} 1250 230 0 1 {name=l66 lab=vss}
T {side n} 1500 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M3n l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l68 lab=d1n}
C {lab_pin.sym} 1520 -270 0 1 {name=l69 lab=d1n}
C {lab_pin.sym} 1520 -300 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M4n l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1780 -300 0 0 {name=l72 lab=d1n}
C {lab_pin.sym} 1820 -270 0 1 {name=l73 lab=o1n}
C {lab_pin.sym} 1820 -300 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=M1n l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l75 lab=d1n}
C {lab_pin.sym} 1480 -100 0 0 {name=l76 lab=outn}
C {lab_pin.sym} 1520 -70 0 1 {name=l77 lab=tailn}
C {lab_pin.sym} 1520 -100 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M2n l=1u w=24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l79 lab=o1n}
C {lab_pin.sym} 1780 -100 0 0 {name=l80 lab=inn}
C {lab_pin.sym} 1820 -70 0 1 {name=l81 lab=tailn}
C {lab_pin.sym} 1820 -100 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M5an l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l83 lab=tailn}
C {lab_pin.sym} 1480 100 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 1520 130 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M5bn l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l87 lab=tailn}
C {lab_pin.sym} 1780 100 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1820 130 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -300 0 0 {name=M6n l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -330 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2230 -300 0 0 {name=l92 lab=o1n}
C {lab_pin.sym} 2270 -270 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 2270 -300 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 100 0 0 {name=M7an l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 70 0 1 {name=l95 lab=outn}
C {lab_pin.sym} 2230 100 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 2270 130 0 1 {name=l97 lab=s7n}
C {lab_pin.sym} 2270 100 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 250 0 0 {name=M7bn l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 220 0 1 {name=l99 lab=s7n}
C {lab_pin.sym} 2230 250 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 2270 280 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2270 250 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 100 0 0 {name=M7cn l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 70 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 2430 100 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 2470 130 0 1 {name=l105 lab=u7n}
C {lab_pin.sym} 2470 100 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 250 0 0 {name=M7dn l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 220 0 1 {name=l107 lab=u7n}
C {lab_pin.sym} 2430 250 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 2470 280 0 1 {name=l109 lab=w7n}
C {lab_pin.sym} 2470 250 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 400 0 0 {name=M7en l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 370 0 1 {name=l111 lab=w7n}
C {lab_pin.sym} 2430 400 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 2470 430 0 1 {name=l113 lab=y7n}
C {lab_pin.sym} 2470 400 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 550 0 0 {name=M7fn l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 520 0 1 {name=l115 lab=y7n}
C {lab_pin.sym} 2430 550 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 2470 580 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2470 550 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2750 -300 0 0 {name=Ccn model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2750 -330 0 1 {name=l119 lab=o1n}
C {lab_pin.sym} 2750 -270 0 1 {name=l120 lab=zn}
C {sg13g2_pr/rppd.sym} 2750 -150 0 0 {name=Rzn w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2750 -180 0 1 {name=l121 lab=zn}
C {lab_pin.sym} 2750 -120 0 1 {name=l122 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 2750 50 0 0 {name=Cp1n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2750 20 0 1 {name=l123 lab=outn}
C {lab_pin.sym} 2750 80 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2850 50 0 0 {name=Cp2n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2850 20 0 1 {name=l125 lab=o1n}
C {lab_pin.sym} 2850 80 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2950 50 0 0 {name=Cp3n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2950 20 0 1 {name=l127 lab=inn}
C {lab_pin.sym} 2950 80 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2650 200 0 0 {name=Cp4n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2650 170 0 1 {name=l129 lab=tailn}
C {lab_pin.sym} 2650 230 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2750 200 0 0 {name=Cp5n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2750 170 0 1 {name=l131 lab=d1n}
C {lab_pin.sym} 2750 230 0 1 {name=l132 lab=vss}
T {vbp is not used, every current is mirrored from vbn} -200 -260 0 0 0.25 0.25 {}
