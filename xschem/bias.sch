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
T {two units in series: vbp diode at I1/2} 60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MHALF2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l5 lab=core_stack}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 20 -380 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MWIDE1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 280 -280 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 320 -250 0 1 {name=l11 lab=core_source}
C {lab_pin.sym} 320 -280 0 1 {name=l12 lab=vss}
T {four times the unit diode} 360 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=MWIDE2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 580 -280 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 620 -250 0 1 {name=l15 lab=core_source}
C {lab_pin.sym} 620 -280 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MWIDE3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 880 -280 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 920 -250 0 1 {name=l19 lab=core_source}
C {lab_pin.sym} 920 -280 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MWIDE4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 1180 -280 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1220 -250 0 1 {name=l23 lab=core_source}
C {lab_pin.sym} 1220 -280 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 300 -160 0 0 {name=RCORE w=1u l=69u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -190 0 1 {name=l25 lab=core_source}
C {lab_pin.sym} 300 -130 0 1 {name=l26 lab=vss}
T {sets the unit current, low-TC poly} 360 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MFEEDN l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 -480 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 620 -450 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 620 -480 0 1 {name=l30 lab=vdd}
T {feeds the unit diode} 660 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -380 0 0 {name=MUNIT l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 580 -380 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 620 -350 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 -380 0 1 {name=l34 lab=vss}
T {unit diode: vbn for every sink} 660 -390 0 0 0.2 0.2 {}
T {Start-up} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MPULL l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 20 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l37 lab=start}
C {lab_pin.sym} 20 20 0 1 {name=l38 lab=vdd}
T {weak pull-up} 60 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MRUN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l39 lab=start}
C {lab_pin.sym} 280 20 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 320 50 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 320 20 0 1 {name=l42 lab=vss}
T {holds start low once running} 360 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MKICK l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 580 20 0 0 {name=l44 lab=start}
C {lab_pin.sym} 620 50 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 620 20 0 1 {name=l46 lab=vss}
T {pulls vbp down at power-up} 660 10 0 0 0.2 0.2 {}
T {Replica of the input stack} 1500 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -480 0 0 {name=MFEED l=2u w=21u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 -480 0 0 {name=l48 lab=vbp}
C {lab_pin.sym} 1520 -450 0 1 {name=l49 lab=fold}
C {lab_pin.sym} 1520 -480 0 1 {name=l50 lab=vdd}
T {as the cell's follower source} 1560 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -480 0 0 {name=MQUARTER l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -510 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1780 -480 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 1820 -450 0 1 {name=l53 lab=vbnc}
C {lab_pin.sym} 1820 -480 0 1 {name=l54 lab=vdd}
T {as the cascode-gate source} 1860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -380 0 0 {name=MFOLLOWER l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 1 {name=l55 lab=fold}
C {lab_pin.sym} 1480 -380 0 0 {name=l56 lab=vcm}
C {lab_pin.sym} 1520 -350 0 1 {name=l57 lab=vbs}
C {lab_pin.sym} 1520 -380 0 1 {name=l58 lab=vss}
T {follower at vcm; its source is vbs} 1560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -380 0 0 {name=MGATE l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -410 0 1 {name=l59 lab=vbnc}
C {lab_pin.sym} 1780 -380 0 0 {name=l60 lab=vbnc}
C {lab_pin.sym} 1820 -350 0 1 {name=l61 lab=vbs}
C {lab_pin.sym} 1820 -380 0 1 {name=l62 lab=vss}
T {vbnc: cascode gate on S} 1860 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -280 0 0 {name=MBOTTOM l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 1 {name=l63 lab=vbs}
C {lab_pin.sym} 1480 -280 0 0 {name=l64 lab=vbg}
C {lab_pin.sym} 1520 -250 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1520 -280 0 1 {name=l66 lab=vss}
T {copy of the cell's mirror master} 1560 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -280 0 0 {name=MCLAMP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -310 0 1 {name=l67 lab=vbg}
C {lab_pin.sym} 1780 -280 0 0 {name=l68 lab=vbg}
C {lab_pin.sym} 1820 -250 0 1 {name=l69 lab=vbs}
C {lab_pin.sym} 1820 -280 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -480 0 0 {name=MFOLD l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l71 lab=fold}
C {lab_pin.sym} 2080 -480 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2120 -450 0 1 {name=l73 lab=vbg}
C {lab_pin.sym} 2120 -480 0 1 {name=l74 lab=vdd}
T {fold from a grounded gate, so the replica cannot rest with vbg low} 2160 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -380 0 0 {name=MSINK l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -410 0 1 {name=l75 lab=vbg}
C {lab_pin.sym} 2080 -380 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 2120 -350 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2120 -380 0 1 {name=l78 lab=vss}
T {as the cell's folded sink} 2160 -390 0 0 0.2 0.2 {}
T {vcm level shift at one unit} 2700 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -480 0 0 {name=MSHIFT l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -510 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2680 -480 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 2720 -450 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 2720 -480 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/rppd.sym} 3000 -480 0 0 {name=RSHIFT w=1u l=26u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -510 0 1 {name=l83 lab=vcm}
C {lab_pin.sym} 3000 -450 0 1 {name=l84 lab=vbg}
T {vcm - vbg puts S about 60 mV above the saturation of M3} 3060 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -380 0 0 {name=MRETURN l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l85 lab=vbg}
C {lab_pin.sym} 2680 -380 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 2720 -350 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2720 -380 0 1 {name=l88 lab=vss}
T {returns the shift current} 2760 -390 0 0 0.2 0.2 {}
T {vbpc at I1/4} 3600 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -480 0 0 {name=MPDIODE l=2.5u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -510 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3580 -480 0 0 {name=l90 lab=vbpc}
C {lab_pin.sym} 3620 -450 0 1 {name=l91 lab=vbpc}
C {lab_pin.sym} 3620 -480 0 1 {name=l92 lab=vdd}
T {sets the source VSD under the PMOS cascodes} 3660 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -380 0 0 {name=MPCASCODE1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -410 0 1 {name=l93 lab=vbpc}
C {lab_pin.sym} 3580 -380 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 3620 -350 0 1 {name=l95 lab=pcascode_1}
C {lab_pin.sym} 3620 -380 0 1 {name=l96 lab=vss}
T {four units in series} 3660 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -280 0 0 {name=MPCASCODE2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -310 0 1 {name=l97 lab=pcascode_1}
C {lab_pin.sym} 3580 -280 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 3620 -250 0 1 {name=l99 lab=pcascode_2}
C {lab_pin.sym} 3620 -280 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -180 0 0 {name=MPCASCODE3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -210 0 1 {name=l101 lab=pcascode_2}
C {lab_pin.sym} 3580 -180 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 3620 -150 0 1 {name=l103 lab=pcascode_3}
C {lab_pin.sym} 3620 -180 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -80 0 0 {name=MPCASCODE4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -110 0 1 {name=l105 lab=pcascode_3}
C {lab_pin.sym} 3580 -80 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 3620 -50 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3620 -80 0 1 {name=l108 lab=vss}
T {Estimated wire loads} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 240 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 210 0 1 {name=l109 lab=vbp}
C {lab_pin.sym} 0 270 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 240 0 0 {name=CW2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 100 210 0 1 {name=l111 lab=vbn}
C {lab_pin.sym} 100 270 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 240 0 0 {name=CW3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 200 210 0 1 {name=l113 lab=vbnc}
C {lab_pin.sym} 200 270 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 240 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 210 0 1 {name=l115 lab=vbpc}
C {lab_pin.sym} 300 270 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 240 0 0 {name=CW5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 210 0 1 {name=l117 lab=vcm}
C {lab_pin.sym} 400 270 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 240 0 0 {name=CW6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l119 lab=core_source}
C {lab_pin.sym} 500 270 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 240 0 0 {name=CW7 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 210 0 1 {name=l121 lab=vbs}
C {lab_pin.sym} 600 270 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 240 0 0 {name=CW8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 700 210 0 1 {name=l123 lab=start}
C {lab_pin.sym} 700 270 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 240 0 0 {name=CW9 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l125 lab=fold}
C {lab_pin.sym} 800 270 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 240 0 0 {name=CW10 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 210 0 1 {name=l127 lab=vbg}
C {lab_pin.sym} 900 270 0 1 {name=l128 lab=vss}
