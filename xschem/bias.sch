v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {}
T {bias.sch  Constant-gm bias with start-up and input-stack replica} -400 -620 0 0 0.3 0.3 {}
T {---------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -380 -540 0 0 {name=p1 lab=vbp}
C {iopin.sym} -380 -510 0 0 {name=p2 lab=vbpc}
C {iopin.sym} -380 -480 0 0 {name=p3 lab=vbn}
C {iopin.sym} -380 -450 0 0 {name=p4 lab=vbnc}
C {iopin.sym} -380 -420 0 0 {name=p5 lab=vbs}
C {iopin.sym} -380 -390 0 0 {name=p6 lab=vcm}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -380 -330 0 0 {name=p8 lab=vss}
T {Constant-gm core} 0 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MHALF1 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=core_stack}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
T {two units in series: the vbp diode} 60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=MHALF2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l5 lab=core_stack}
C {lab_pin.sym} 380 -480 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 -450 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 420 -480 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MWIDE1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 780 -480 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 820 -450 0 1 {name=l11 lab=core_source}
C {lab_pin.sym} 820 -480 0 1 {name=l12 lab=vss}
T {four times the unit diode} 860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -480 0 0 {name=MWIDE2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 1180 -480 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1220 -450 0 1 {name=l15 lab=core_source}
C {lab_pin.sym} 1220 -480 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=MWIDE3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1580 -480 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1620 -450 0 1 {name=l19 lab=core_source}
C {lab_pin.sym} 1620 -480 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -480 0 0 {name=MWIDE4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 1980 -480 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 2020 -450 0 1 {name=l23 lab=core_source}
C {lab_pin.sym} 2020 -480 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 -480 0 0 {name=RCORE w=1u l=69u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -510 0 1 {name=l25 lab=core_source}
C {lab_pin.sym} 2400 -450 0 1 {name=l26 lab=vss}
T {sets the unit current} 2460 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -480 0 0 {name=MFEEDN l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2780 -480 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 2820 -450 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 2820 -480 0 1 {name=l30 lab=vdd}
T {feeds the unit diode} 2860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MUNIT l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} -20 -380 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 20 -350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 -380 0 1 {name=l34 lab=vss}
T {unit diode: vbn for every sink} 60 -390 0 0 0.2 0.2 {}
T {Start-up} 0 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPULL l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 -120 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 20 -90 0 1 {name=l37 lab=start}
C {lab_pin.sym} 20 -120 0 1 {name=l38 lab=vdd}
T {weak pull-up} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MRUN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l39 lab=start}
C {lab_pin.sym} 380 -120 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 420 -90 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 420 -120 0 1 {name=l42 lab=vss}
T {holds start low once running} 460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MKICK l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 780 -120 0 0 {name=l44 lab=start}
C {lab_pin.sym} 820 -90 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=l46 lab=vss}
T {pulls vbp down at power-up} 860 -130 0 0 0.2 0.2 {}
T {Replica of the input stack} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MFEED l=2u w=21u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=fold}
C {lab_pin.sym} 20 140 0 1 {name=l50 lab=vdd}
T {as the cell's follower source} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 140 0 0 {name=MQUARTER l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 380 140 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 420 170 0 1 {name=l53 lab=vbnc}
C {lab_pin.sym} 420 140 0 1 {name=l54 lab=vdd}
T {as the cascode-gate source} 460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=MFOLLOWER l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l55 lab=fold}
C {lab_pin.sym} 780 140 0 0 {name=l56 lab=vcm}
C {lab_pin.sym} 820 170 0 1 {name=l57 lab=vbs}
C {lab_pin.sym} 820 140 0 1 {name=l58 lab=vss}
T {follower at vcm; its source is vbs} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 140 0 0 {name=MGATE l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l59 lab=vbnc}
C {lab_pin.sym} 1180 140 0 0 {name=l60 lab=vbnc}
C {lab_pin.sym} 1220 170 0 1 {name=l61 lab=vbs}
C {lab_pin.sym} 1220 140 0 1 {name=l62 lab=vss}
T {vbnc: cascode gate on S} 1260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 140 0 0 {name=MBOTTOM l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 110 0 1 {name=l63 lab=vbs}
C {lab_pin.sym} 1580 140 0 0 {name=l64 lab=vbg}
C {lab_pin.sym} 1620 170 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1620 140 0 1 {name=l66 lab=vss}
T {copy of the cell's mirror master} 1660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 140 0 0 {name=MCLAMP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l67 lab=vbg}
C {lab_pin.sym} 1980 140 0 0 {name=l68 lab=vbg}
C {lab_pin.sym} 2020 170 0 1 {name=l69 lab=vbs}
C {lab_pin.sym} 2020 140 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 140 0 0 {name=MFOLD l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 110 0 1 {name=l71 lab=fold}
C {lab_pin.sym} 2380 140 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2420 170 0 1 {name=l73 lab=vbg}
C {lab_pin.sym} 2420 140 0 1 {name=l74 lab=vdd}
T {fold from a grounded gate, so the replica cannot rest with vbg low} 2460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 140 0 0 {name=MSINK l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=l75 lab=vbg}
C {lab_pin.sym} 2780 140 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 2820 170 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2820 140 0 1 {name=l78 lab=vss}
T {as the cell's folded sink} 2860 130 0 0 0.2 0.2 {}
T {vcm level shift at one unit} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSHIFT l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 20 430 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 20 400 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RSHIFT w=1u l=26u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l83 lab=vcm}
C {lab_pin.sym} 400 430 0 1 {name=l84 lab=vbg}
T {vcm - vbg puts S about 60 mV above the saturation of M3} 460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MRETURN l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l85 lab=vbg}
C {lab_pin.sym} 780 400 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 820 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l88 lab=vss}
T {returns the shift current} 860 390 0 0 0.2 0.2 {}
T {vbpc at I1/4} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPDIODE l=2.5u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l90 lab=vbpc}
C {lab_pin.sym} 20 690 0 1 {name=l91 lab=vbpc}
C {lab_pin.sym} 20 660 0 1 {name=l92 lab=vdd}
T {sets the source VSD under the PMOS cascodes} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MPCASCODE1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l93 lab=vbpc}
C {lab_pin.sym} 380 660 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 420 690 0 1 {name=l95 lab=pcascode_1}
C {lab_pin.sym} 420 660 0 1 {name=l96 lab=vss}
T {four units in series} 460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 660 0 0 {name=MPCASCODE2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l97 lab=pcascode_1}
C {lab_pin.sym} 780 660 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 820 690 0 1 {name=l99 lab=pcascode_2}
C {lab_pin.sym} 820 660 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MPCASCODE3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l101 lab=pcascode_2}
C {lab_pin.sym} 1180 660 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1220 690 0 1 {name=l103 lab=pcascode_3}
C {lab_pin.sym} 1220 660 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MPCASCODE4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l105 lab=pcascode_3}
C {lab_pin.sym} 1580 660 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1620 690 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 660 0 1 {name=l108 lab=vss}
T {Estimated wire loads} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l109 lab=vbp}
C {lab_pin.sym} 0 930 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 900 0 0 {name=CW2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 100 870 0 1 {name=l111 lab=vbn}
C {lab_pin.sym} 100 930 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=CW3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 200 870 0 1 {name=l113 lab=vbnc}
C {lab_pin.sym} 200 930 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l115 lab=vbpc}
C {lab_pin.sym} 300 930 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l117 lab=vcm}
C {lab_pin.sym} 400 930 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 900 0 0 {name=CW6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l119 lab=core_source}
C {lab_pin.sym} 500 930 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW7 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l121 lab=vbs}
C {lab_pin.sym} 600 930 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=CW8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l123 lab=start}
C {lab_pin.sym} 700 930 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW9 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l125 lab=fold}
C {lab_pin.sym} 800 930 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CW10 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l127 lab=vbg}
C {lab_pin.sym} 900 930 0 1 {name=l128 lab=vss}
