v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {}
T {gm_test.sch  Test-mode negative transconductor with current limit} -400 -620 0 0 0.3 0.3 {}
T {---------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -380 -540 0 0 {name=p1 lab=inp}
C {iopin.sym} -380 -510 0 0 {name=p2 lab=inn}
C {iopin.sym} -380 -480 0 0 {name=p3 lab=op}
C {iopin.sym} -380 -450 0 0 {name=p4 lab=on}
C {iopin.sym} -380 -420 0 0 {name=p5 lab=test}
C {iopin.sym} -380 -390 0 0 {name=p6 lab=vtune}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=vbp}
C {iopin.sym} -380 -330 0 0 {name=p8 lab=vbnc}
C {iopin.sym} -380 -300 0 0 {name=p9 lab=vdd}
C {iopin.sym} -380 -270 0 0 {name=p10 lab=vss}
T {Enable} 0 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=test}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=testb}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=testb}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=test}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -500 0 0 {name=MGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -530 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 230 -500 0 0 {name=l10 lab=testb}
C {lab_pin.sym} 270 -470 0 1 {name=l11 lab=gp}
C {lab_pin.sym} 270 -500 0 1 {name=l12 lab=vdd}
T {pass vbp in test mode} 310 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MGU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 230 -400 0 0 {name=l14 lab=test}
C {lab_pin.sym} 270 -370 0 1 {name=l15 lab=gp}
C {lab_pin.sym} 270 -400 0 1 {name=l16 lab=vdd}
T {source off in normal mode} 310 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MGC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l17 lab=gc}
C {lab_pin.sym} 580 -500 0 0 {name=l18 lab=test}
C {lab_pin.sym} 620 -470 0 1 {name=l19 lab=vbnc}
C {lab_pin.sym} 620 -500 0 1 {name=l20 lab=vss}
T {cascode gate in test mode} 660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MGO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l21 lab=gc}
C {lab_pin.sym} 580 -400 0 0 {name=l22 lab=testb}
C {lab_pin.sym} 620 -370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l24 lab=vss}
T {outputs open in normal mode} 660 -410 0 0 0.2 0.2 {}
T {Input stack at I1/10} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPP l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -220 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 20 -190 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 20 -220 0 1 {name=l28 lab=vdd}
T {about 1.4 uA, sets the current limit} 60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M1P l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l29 lab=xp}
C {lab_pin.sym} -20 -120 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 20 -90 0 1 {name=l31 lab=sp}
C {lab_pin.sym} 20 -120 0 1 {name=l32 lab=vss}
T {follower} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M3P1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=sp}
C {lab_pin.sym} -20 -20 0 0 {name=l34 lab=xp}
C {lab_pin.sym} 20 10 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l36 lab=vss}
T {four long units, VGS keeps the follower saturated at 1.6 uA} 60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -20 0 0 {name=M3P2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -50 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 100 -20 0 0 {name=l38 lab=xp}
C {lab_pin.sym} 140 10 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 140 -20 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -20 0 0 {name=M3P3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -50 0 1 {name=l41 lab=sp}
C {lab_pin.sym} 220 -20 0 0 {name=l42 lab=xp}
C {lab_pin.sym} 260 10 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 260 -20 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -20 0 0 {name=M3P4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 1 {name=l45 lab=sp}
C {lab_pin.sym} 340 -20 0 0 {name=l46 lab=xp}
C {lab_pin.sym} 380 10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 -20 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -220 0 0 {name=MPN l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 480 -220 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 520 -190 0 1 {name=l51 lab=xn}
C {lab_pin.sym} 520 -220 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=M1N l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 480 -120 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 520 -90 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 520 -120 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=M3N1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l57 lab=sn}
C {lab_pin.sym} 480 -20 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 520 10 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 520 -20 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -20 0 0 {name=M3N2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -50 0 1 {name=l61 lab=sn}
C {lab_pin.sym} 600 -20 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 640 10 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 640 -20 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -20 0 0 {name=M3N3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -50 0 1 {name=l65 lab=sn}
C {lab_pin.sym} 720 -20 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 760 10 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 760 -20 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -20 0 0 {name=M3N4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -50 0 1 {name=l69 lab=sn}
C {lab_pin.sym} 840 -20 0 0 {name=l70 lab=xn}
C {lab_pin.sym} 880 10 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 880 -20 0 1 {name=l72 lab=vss}
T {Tuning} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MR1 l=2.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l73 lab=sp}
C {lab_pin.sym} -20 160 0 0 {name=l74 lab=vtune}
C {lab_pin.sym} 20 190 0 1 {name=l75 lab=sn}
C {lab_pin.sym} 20 160 0 1 {name=l76 lab=vss}
T {two main triode units: R/2, tracks G} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MR2 l=2.4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l77 lab=sp}
C {lab_pin.sym} 280 160 0 0 {name=l78 lab=vtune}
C {lab_pin.sym} 320 190 0 1 {name=l79 lab=sn}
C {lab_pin.sym} 320 160 0 1 {name=l80 lab=vss}
T {Outputs, 1:8 mirror gives G/4 and a limit of I1/80} 1100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -220 0 0 {name=MCP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -250 0 1 {name=l81 lab=op}
C {lab_pin.sym} 1080 -220 0 0 {name=l82 lab=gc}
C {lab_pin.sym} 1120 -190 0 1 {name=l83 lab=cp}
C {lab_pin.sym} 1120 -220 0 1 {name=l84 lab=vss}
T {cascode, switched by test} 1160 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -120 0 0 {name=M5P l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -150 0 1 {name=l85 lab=cp}
C {lab_pin.sym} 1080 -120 0 0 {name=l86 lab=xp}
C {lab_pin.sym} 1120 -90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1120 -120 0 1 {name=l88 lab=vss}
T {one eighth of the M3 units} 1160 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=MCN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=l89 lab=on}
C {lab_pin.sym} 1380 -220 0 0 {name=l90 lab=gc}
C {lab_pin.sym} 1420 -190 0 1 {name=l91 lab=cn}
C {lab_pin.sym} 1420 -220 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=M5N l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l93 lab=cn}
C {lab_pin.sym} 1380 -120 0 0 {name=l94 lab=xn}
C {lab_pin.sym} 1420 -90 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1420 -120 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l97 lab=xp}
C {lab_pin.sym} 0 330 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 100 270 0 1 {name=l99 lab=xn}
C {lab_pin.sym} 100 330 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l101 lab=sp}
C {lab_pin.sym} 200 330 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l103 lab=sn}
C {lab_pin.sym} 300 330 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l105 lab=op}
C {lab_pin.sym} 400 330 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l107 lab=on}
C {lab_pin.sym} 500 330 0 1 {name=l108 lab=vss}
