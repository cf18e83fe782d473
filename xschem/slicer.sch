v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------} -200 -620 0 0 0.3 0.3 {}
T {slicer.sch  Test-mode comparator with hysteresis, gated by test} -200 -600 0 0 0.3 0.3 {}
T {--------------------------------------------------------} -200 -580 0 0 0.3 0.3 {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=inp1}
C {iopin.sym} -200 -530 0 0 {name=p2 lab=inp2}
C {iopin.sym} -200 -500 0 0 {name=p3 lab=inn1}
C {iopin.sym} -200 -470 0 0 {name=p4 lab=inn2}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -200 -410 0 0 {name=p6 lab=test}
C {iopin.sym} -200 -380 0 0 {name=p7 lab=vbn}
C {iopin.sym} -200 -350 0 0 {name=p8 lab=vbp}
C {iopin.sym} -200 -320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -200 -290 0 0 {name=p10 lab=vss}
T {enable} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=Mi1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=test}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=testb}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=vdd}
T {weak, static logic} 70 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=Mi2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=testb}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=test}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=ki}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=vss}
T {stacked pair against off-state leakage} 70 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=Mi3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l9 lab=ki}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=test}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -380 0 0 {name=Mh l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 -410 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 330 -380 0 0 {name=l14 lab=testb}
C {lab_pin.sym} 370 -350 0 1 {name=l15 lab=vl}
C {lab_pin.sym} 370 -380 0 1 {name=l16 lab=vdd}
T {load header, about 35 mV drop on, PMOS leaks little off} 420 -390 0 0 0.2 0.2 {}
T {input pair with hysteresis load} 700 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=Ma1 l=0.35u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l17 lab=vl}
C {lab_pin.sym} 680 -300 0 0 {name=l18 lab=a}
C {lab_pin.sym} 720 -270 0 1 {name=l19 lab=a}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=vdd}
T {diode loads, short so a and b stay light and the trips keep up with the swing} 770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=Ma2 l=0.35u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l21 lab=vl}
C {lab_pin.sym} 980 -300 0 0 {name=l22 lab=b}
C {lab_pin.sym} 1020 -270 0 1 {name=l23 lab=b}
C {lab_pin.sym} 1020 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=Mb1 l=0.35u w=3.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=l25 lab=vl}
C {lab_pin.sym} 680 -450 0 0 {name=l26 lab=b}
C {lab_pin.sym} 720 -420 0 1 {name=l27 lab=a}
C {lab_pin.sym} 720 -450 0 1 {name=l28 lab=vdd}
T {cross pair, ratio to diode sets hysteresis} 770 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=Mb2 l=0.35u w=3.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l29 lab=vl}
C {lab_pin.sym} 980 -450 0 0 {name=l30 lab=a}
C {lab_pin.sym} 1020 -420 0 1 {name=l31 lab=b}
C {lab_pin.sym} 1020 -450 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M1a l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l33 lab=a}
C {lab_pin.sym} 680 -100 0 0 {name=l34 lab=inp1}
C {lab_pin.sym} 720 -70 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 720 -100 0 1 {name=l36 lab=vss}
T {two gates a side, a on n3p and n1n, b on n1p and n3n} 770 -150 0 0 0.2 0.2 {}
T {the n3 and n1 common modes cancel and every node sees one gate} 770 -130 0 0 0.2 0.2 {}
T {half of the single pair's width each, so the offset stays} 770 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M1b l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l107 lab=a}
C {lab_pin.sym} 680 0 0 0 {name=l108 lab=inp2}
C {lab_pin.sym} 720 30 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 720 0 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M2a l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 lab=b}
C {lab_pin.sym} 980 -100 0 0 {name=l38 lab=inn1}
C {lab_pin.sym} 1020 -70 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1020 -100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2b l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l111 lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l112 lab=inn2}
C {lab_pin.sym} 1020 30 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 100 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 70 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 830 100 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 870 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 870 100 0 1 {name=l44 lab=vss}
T {two units, 28 uA for speed, no VDS when off} 920 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -100 0 0 {name=Mp1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l45 lab=a}
C {lab_pin.sym} 1280 -100 0 0 {name=l46 lab=testb}
C {lab_pin.sym} 1320 -70 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l48 lab=vss}
T {pull a and b low when off} 1370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 50 0 0 {name=Mp2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=l49 lab=b}
C {lab_pin.sym} 1280 50 0 0 {name=l50 lab=testb}
C {lab_pin.sym} 1320 80 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1320 50 0 1 {name=l52 lab=vss}
T {output branch} 1700 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=M6 l=0.35u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l53 lab=vl}
C {lab_pin.sym} 1680 -300 0 0 {name=l54 lab=a}
C {lab_pin.sym} 1720 -270 0 1 {name=l55 lab=c}
C {lab_pin.sym} 1720 -300 0 1 {name=l56 lab=vdd}
T {half of diode, 14 uA when switched} 1770 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=M7 l=0.35u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l57 lab=vl}
C {lab_pin.sym} 1980 -300 0 0 {name=l58 lab=b}
C {lab_pin.sym} 2020 -270 0 1 {name=l59 lab=y}
C {lab_pin.sym} 2020 -300 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l61 lab=c}
C {lab_pin.sym} 1680 -100 0 0 {name=l62 lab=c}
C {lab_pin.sym} 1720 -70 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l65 lab=y}
C {lab_pin.sym} 1980 -100 0 0 {name=l66 lab=c}
C {lab_pin.sym} 2020 -70 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l68 lab=vss}
T {mirror, y swings rail to rail} 2070 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=Mp4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l69 lab=y}
C {lab_pin.sym} 2280 -100 0 0 {name=l70 lab=testb}
C {lab_pin.sym} 2320 -70 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2320 -100 0 1 {name=l72 lab=vss}
T {holds y low when off} 2370 -110 0 0 0.2 0.2 {}
T {gated output, out = 0 when off} 2600 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -380 0 0 {name=Mo1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -410 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2580 -380 0 0 {name=l74 lab=testb}
C {lab_pin.sym} 2620 -350 0 1 {name=l75 lab=o1}
C {lab_pin.sym} 2620 -380 0 1 {name=l76 lab=vdd}
T {NOR of y and testb} 2670 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=Mo2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 1 {name=l77 lab=o1}
C {lab_pin.sym} 2580 -250 0 0 {name=l78 lab=y}
C {lab_pin.sym} 2620 -220 0 1 {name=l79 lab=out}
C {lab_pin.sym} 2620 -250 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=Mo3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l81 lab=out}
C {lab_pin.sym} 2580 -100 0 0 {name=l82 lab=y}
C {lab_pin.sym} 2620 -70 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2620 -100 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -100 0 0 {name=Mo4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l85 lab=out}
C {lab_pin.sym} 2880 -100 0 0 {name=l86 lab=testb}
C {lab_pin.sym} 2920 -70 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2920 -100 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=Cp1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l89 lab=a}
C {lab_pin.sym} 700 430 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=Cp2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l91 lab=b}
C {lab_pin.sym} 800 430 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 400 0 0 {name=Cp3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 1100 430 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=Cp4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l95 lab=y}
C {lab_pin.sym} 1200 430 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=Cp5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l97 lab=out}
C {lab_pin.sym} 1300 430 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=Cp6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l99 lab=inp1}
C {lab_pin.sym} 1400 430 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=Cp7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l101 lab=inn1}
C {lab_pin.sym} 1500 430 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=Cp8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l103 lab=c}
C {lab_pin.sym} 1600 430 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 400 0 0 {name=Cp9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l105 lab=vl}
C {lab_pin.sym} 1700 430 0 1 {name=l106 lab=vss}
T {vbp is not used, the tail is mirrored from vbn} -200 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=Cp10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l115 lab=inp2}
C {lab_pin.sym} 1800 430 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 400 0 0 {name=Cp11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l117 lab=inn2}
C {lab_pin.sym} 1900 430 0 1 {name=l118 lab=vss}
