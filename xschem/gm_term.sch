v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {}
T {gm_term.sch  Terminating transconductor with test-mode steering} -400 -620 0 0 0.3 0.3 {}
T {---------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -380 -540 0 0 {name=p1 lab=inp}
C {iopin.sym} -380 -510 0 0 {name=p2 lab=inn}
C {iopin.sym} -380 -480 0 0 {name=p3 lab=oap}
C {iopin.sym} -380 -450 0 0 {name=p4 lab=oan}
C {iopin.sym} -380 -420 0 0 {name=p5 lab=cmfba}
C {iopin.sym} -380 -390 0 0 {name=p6 lab=obp}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=obn}
C {iopin.sym} -380 -330 0 0 {name=p8 lab=cmfbb}
C {iopin.sym} -380 -300 0 0 {name=p9 lab=otp}
C {iopin.sym} -380 -270 0 0 {name=p10 lab=otn}
C {iopin.sym} -380 -240 0 0 {name=p11 lab=test}
C {iopin.sym} -380 -210 0 0 {name=p12 lab=vtune}
C {iopin.sym} -380 -180 0 0 {name=p13 lab=vbp}
C {iopin.sym} -380 -150 0 0 {name=p14 lab=vbpc}
C {iopin.sym} -380 -120 0 0 {name=p15 lab=vbn}
C {iopin.sym} -380 -90 0 0 {name=p16 lab=vbs}
C {iopin.sym} -380 -60 0 0 {name=p17 lab=vdd}
C {iopin.sym} -380 -30 0 0 {name=p18 lab=vss}
T {Input stack} 0 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MPP l=2u w=21u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=dp}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
T {follower current and the folded share} 60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=MQP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -480 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 -450 0 1 {name=l7 lab=gp}
C {lab_pin.sym} 320 -480 0 1 {name=l8 lab=vdd}
T {third of a unit for the cascode gate} 360 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=M1P l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l9 lab=dp}
C {lab_pin.sym} -20 -380 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 -350 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 20 -380 0 1 {name=l12 lab=vss}
T {follower, weak inversion} 60 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=MGP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l13 lab=gp}
C {lab_pin.sym} 280 -380 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 320 -350 0 1 {name=l15 lab=sp}
C {lab_pin.sym} 320 -380 0 1 {name=l16 lab=vss}
T {cascode gate rides on S; density of the cascodes, so the copy drain sits at S} 360 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M3P l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l17 lab=sp}
C {lab_pin.sym} -20 -280 0 0 {name=l18 lab=xp}
C {lab_pin.sym} 20 -250 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -280 0 1 {name=l20 lab=vss}
T {mirror master, strong inversion for matching; 1 um fingers, the unit of every copy} 60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MXP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -310 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 280 -280 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 320 -250 0 1 {name=l23 lab=sp}
C {lab_pin.sym} 320 -280 0 1 {name=l24 lab=vss}
T {off in operation; clamps X to S when the follower starves} 360 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -480 0 0 {name=MPN l=2u w=21u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -510 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -480 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 920 -450 0 1 {name=l27 lab=dn}
C {lab_pin.sym} 920 -480 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=MQN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -480 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1220 -450 0 1 {name=l31 lab=gn}
C {lab_pin.sym} 1220 -480 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -380 0 0 {name=M1N l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -410 0 1 {name=l33 lab=dn}
C {lab_pin.sym} 880 -380 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 920 -350 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 920 -380 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -380 0 0 {name=MGN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 1 {name=l37 lab=gn}
C {lab_pin.sym} 1180 -380 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 1220 -350 0 1 {name=l39 lab=sn}
C {lab_pin.sym} 1220 -380 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=M3N l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l41 lab=sn}
C {lab_pin.sym} 880 -280 0 0 {name=l42 lab=xn}
C {lab_pin.sym} 920 -250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -280 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MXN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -310 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 1180 -280 0 0 {name=l46 lab=xn}
C {lab_pin.sym} 1220 -250 0 1 {name=l47 lab=sn}
C {lab_pin.sym} 1220 -280 0 1 {name=l48 lab=vss}
T {Tuning} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MR1 l=2.56u w=1.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l49 lab=sp}
C {lab_pin.sym} -20 -100 0 0 {name=l50 lab=vtune}
C {lab_pin.sym} 20 -70 0 1 {name=l51 lab=sn}
C {lab_pin.sym} 20 -100 0 1 {name=l52 lab=vss}
T {triode pair at 2G, since each output copies half of M3} 60 -110 0 0 0.2 0.2 {}
T {Output A} 2000 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -480 0 0 {name=MOAP l=2u w=5.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1980 -480 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 2020 -450 0 1 {name=l55 lab=pap}
C {lab_pin.sym} 2020 -480 0 1 {name=l56 lab=vdd}
T {fixed share of the source; with the trimmed share it matches the sink} 2060 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -480 0 0 {name=MMAP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -510 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2130 -480 0 0 {name=l58 lab=cmfba}
C {lab_pin.sym} 2170 -450 0 1 {name=l59 lab=pap}
C {lab_pin.sym} 2170 -480 0 1 {name=l60 lab=vdd}
T {0.25 unit: share trimmed by the CMFB} 2210 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -380 0 0 {name=MKAP l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -410 0 1 {name=l61 lab=pap}
C {lab_pin.sym} 1980 -380 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 2020 -350 0 1 {name=l63 lab=oap}
C {lab_pin.sym} 2020 -380 0 1 {name=l64 lab=vdd}
T {cascode} 2060 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -280 0 0 {name=MCAP l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -310 0 1 {name=l65 lab=oap}
C {lab_pin.sym} 1980 -280 0 0 {name=l66 lab=gp}
C {lab_pin.sym} 2020 -250 0 1 {name=l67 lab=cap}
C {lab_pin.sym} 2020 -280 0 1 {name=l68 lab=vss}
T {cascode at the density of MG, so the copy drain tracks S} 2060 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -180 0 0 {name=M5AP l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 1 {name=l69 lab=cap}
C {lab_pin.sym} 1980 -180 0 0 {name=l70 lab=xp}
C {lab_pin.sym} 2020 -150 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 -180 0 1 {name=l72 lab=vss}
T {half of M3} 2060 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -480 0 0 {name=MOAN l=2u w=5.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -510 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2280 -480 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 2320 -450 0 1 {name=l75 lab=pan}
C {lab_pin.sym} 2320 -480 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -480 0 0 {name=MMAN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -510 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2430 -480 0 0 {name=l78 lab=cmfba}
C {lab_pin.sym} 2470 -450 0 1 {name=l79 lab=pan}
C {lab_pin.sym} 2470 -480 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -380 0 0 {name=MKAN l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -410 0 1 {name=l81 lab=pan}
C {lab_pin.sym} 2280 -380 0 0 {name=l82 lab=vbpc}
C {lab_pin.sym} 2320 -350 0 1 {name=l83 lab=oan}
C {lab_pin.sym} 2320 -380 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -280 0 0 {name=MCAN l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -310 0 1 {name=l85 lab=oan}
C {lab_pin.sym} 2280 -280 0 0 {name=l86 lab=gn}
C {lab_pin.sym} 2320 -250 0 1 {name=l87 lab=can}
C {lab_pin.sym} 2320 -280 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -180 0 0 {name=M5AN l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -210 0 1 {name=l89 lab=can}
C {lab_pin.sym} 2280 -180 0 0 {name=l90 lab=xn}
C {lab_pin.sym} 2320 -150 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2320 -180 0 1 {name=l92 lab=vss}
T {Output B, split in equal kept and steered halves} 2800 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -480 0 0 {name=MOBP l=2u w=5.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -510 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2780 -480 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 2820 -450 0 1 {name=l95 lab=pbp}
C {lab_pin.sym} 2820 -480 0 1 {name=l96 lab=vdd}
T {fixed share of the source; with the trimmed share it matches the sink} 2860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -480 0 0 {name=MMBP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2970 -510 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2930 -480 0 0 {name=l98 lab=cmfbb}
C {lab_pin.sym} 2970 -450 0 1 {name=l99 lab=pbp}
C {lab_pin.sym} 2970 -480 0 1 {name=l100 lab=vdd}
T {0.25 unit: share trimmed by the CMFB} 3010 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -380 0 0 {name=MKBP l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -410 0 1 {name=l101 lab=pbp}
C {lab_pin.sym} 2780 -380 0 0 {name=l102 lab=vbpc}
C {lab_pin.sym} 2820 -350 0 1 {name=l103 lab=obp}
C {lab_pin.sym} 2820 -380 0 1 {name=l104 lab=vdd}
T {cascode} 2860 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -280 0 0 {name=MCBP l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -310 0 1 {name=l105 lab=obp}
C {lab_pin.sym} 2780 -280 0 0 {name=l106 lab=gp}
C {lab_pin.sym} 2820 -250 0 1 {name=l107 lab=cbp}
C {lab_pin.sym} 2820 -280 0 1 {name=l108 lab=vss}
T {cascode of the kept share} 2860 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -280 0 0 {name=MNP l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -310 0 1 {name=l109 lab=obp}
C {lab_pin.sym} 2930 -280 0 0 {name=l110 lab=gnp}
C {lab_pin.sym} 2970 -250 0 1 {name=l111 lab=ctp}
C {lab_pin.sym} 2970 -280 0 1 {name=l112 lab=vss}
T {steered share to its own node in normal mode} 3010 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -380 0 0 {name=MTP l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -410 0 1 {name=l113 lab=otp}
C {lab_pin.sym} 2930 -380 0 0 {name=l114 lab=gtp}
C {lab_pin.sym} 2970 -350 0 1 {name=l115 lab=ctp}
C {lab_pin.sym} 2970 -380 0 1 {name=l116 lab=vss}
T {steered share to the far node in test mode} 3010 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -180 0 0 {name=M5TP l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -210 0 1 {name=l117 lab=ctp}
C {lab_pin.sym} 2930 -180 0 0 {name=l118 lab=xp}
C {lab_pin.sym} 2970 -150 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2970 -180 0 1 {name=l120 lab=vss}
T {own copy, so the far node never pulls on the kept share} 3010 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -180 0 0 {name=M5BP l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -210 0 1 {name=l121 lab=cbp}
C {lab_pin.sym} 2780 -180 0 0 {name=l122 lab=xp}
C {lab_pin.sym} 2820 -150 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2820 -180 0 1 {name=l124 lab=vss}
T {a quarter of M3, equal to the steered copy} 2860 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -480 0 0 {name=MOBN l=2u w=5.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -510 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 3080 -480 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 3120 -450 0 1 {name=l127 lab=pbn}
C {lab_pin.sym} 3120 -480 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -480 0 0 {name=MMBN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -510 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 3230 -480 0 0 {name=l130 lab=cmfbb}
C {lab_pin.sym} 3270 -450 0 1 {name=l131 lab=pbn}
C {lab_pin.sym} 3270 -480 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -380 0 0 {name=MKBN l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -410 0 1 {name=l133 lab=pbn}
C {lab_pin.sym} 3080 -380 0 0 {name=l134 lab=vbpc}
C {lab_pin.sym} 3120 -350 0 1 {name=l135 lab=obn}
C {lab_pin.sym} 3120 -380 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -280 0 0 {name=MCBN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -310 0 1 {name=l137 lab=obn}
C {lab_pin.sym} 3080 -280 0 0 {name=l138 lab=gn}
C {lab_pin.sym} 3120 -250 0 1 {name=l139 lab=cbn}
C {lab_pin.sym} 3120 -280 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -280 0 0 {name=MNN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -310 0 1 {name=l141 lab=obn}
C {lab_pin.sym} 3230 -280 0 0 {name=l142 lab=gnn}
C {lab_pin.sym} 3270 -250 0 1 {name=l143 lab=ctn}
C {lab_pin.sym} 3270 -280 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -380 0 0 {name=MTN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -410 0 1 {name=l145 lab=otn}
C {lab_pin.sym} 3230 -380 0 0 {name=l146 lab=gtn}
C {lab_pin.sym} 3270 -350 0 1 {name=l147 lab=ctn}
C {lab_pin.sym} 3270 -380 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -180 0 0 {name=M5TN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -210 0 1 {name=l149 lab=ctn}
C {lab_pin.sym} 3230 -180 0 0 {name=l150 lab=xn}
C {lab_pin.sym} 3270 -150 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3270 -180 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -180 0 0 {name=M5BN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -210 0 1 {name=l153 lab=cbn}
C {lab_pin.sym} 3080 -180 0 0 {name=l154 lab=xn}
C {lab_pin.sym} 3120 -150 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3120 -180 0 1 {name=l156 lab=vss}
T {Steering gates} 3600 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 80 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 50 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3580 80 0 0 {name=l158 lab=test}
C {lab_pin.sym} 3620 110 0 1 {name=l159 lab=testb}
C {lab_pin.sym} 3620 80 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 180 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 150 0 1 {name=l161 lab=testb}
C {lab_pin.sym} 3580 180 0 0 {name=l162 lab=test}
C {lab_pin.sym} 3620 210 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3620 180 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 80 0 0 {name=MSNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 50 0 1 {name=l165 lab=gp}
C {lab_pin.sym} 3880 80 0 0 {name=l166 lab=testb}
C {lab_pin.sym} 3920 110 0 1 {name=l167 lab=gnp}
C {lab_pin.sym} 3920 80 0 1 {name=l168 lab=vss}
T {pass in normal mode} 3960 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 180 0 0 {name=MONP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 150 0 1 {name=l169 lab=gnp}
C {lab_pin.sym} 3880 180 0 0 {name=l170 lab=test}
C {lab_pin.sym} 3920 210 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 3920 180 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 80 0 0 {name=MSTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 50 0 1 {name=l173 lab=gp}
C {lab_pin.sym} 4080 80 0 0 {name=l174 lab=test}
C {lab_pin.sym} 4120 110 0 1 {name=l175 lab=gtp}
C {lab_pin.sym} 4120 80 0 1 {name=l176 lab=vss}
T {pass in test mode} 4160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 180 0 0 {name=MOTP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 150 0 1 {name=l177 lab=gtp}
C {lab_pin.sym} 4080 180 0 0 {name=l178 lab=testb}
C {lab_pin.sym} 4120 210 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 4120 180 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 80 0 0 {name=MSNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 50 0 1 {name=l181 lab=gn}
C {lab_pin.sym} 4280 80 0 0 {name=l182 lab=testb}
C {lab_pin.sym} 4320 110 0 1 {name=l183 lab=gnn}
C {lab_pin.sym} 4320 80 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 180 0 0 {name=MONN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 150 0 1 {name=l185 lab=gnn}
C {lab_pin.sym} 4280 180 0 0 {name=l186 lab=test}
C {lab_pin.sym} 4320 210 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 4320 180 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 80 0 0 {name=MSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 50 0 1 {name=l189 lab=gn}
C {lab_pin.sym} 4480 80 0 0 {name=l190 lab=test}
C {lab_pin.sym} 4520 110 0 1 {name=l191 lab=gtn}
C {lab_pin.sym} 4520 80 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 180 0 0 {name=MOTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 150 0 1 {name=l193 lab=gtn}
C {lab_pin.sym} 4480 180 0 0 {name=l194 lab=testb}
C {lab_pin.sym} 4520 210 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 4520 180 0 1 {name=l196 lab=vss}
T {Estimated wire loads} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 140 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 110 0 1 {name=l197 lab=xp}
C {lab_pin.sym} 0 170 0 1 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 140 0 0 {name=CW2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 100 110 0 1 {name=l199 lab=xn}
C {lab_pin.sym} 100 170 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 140 0 0 {name=CW3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 200 110 0 1 {name=l201 lab=sp}
C {lab_pin.sym} 200 170 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 140 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 110 0 1 {name=l203 lab=sn}
C {lab_pin.sym} 300 170 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 140 0 0 {name=CW5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 110 0 1 {name=l205 lab=gp}
C {lab_pin.sym} 400 170 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 140 0 0 {name=CW6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l207 lab=gn}
C {lab_pin.sym} 500 170 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 140 0 0 {name=CW7 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 110 0 1 {name=l209 lab=oap}
C {lab_pin.sym} 600 170 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 140 0 0 {name=CW8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 700 110 0 1 {name=l211 lab=oan}
C {lab_pin.sym} 700 170 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 140 0 0 {name=CW9 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 800 110 0 1 {name=l213 lab=obp}
C {lab_pin.sym} 800 170 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 140 0 0 {name=CW10 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 110 0 1 {name=l215 lab=obn}
C {lab_pin.sym} 900 170 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 140 0 0 {name=CW11 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1000 110 0 1 {name=l217 lab=otp}
C {lab_pin.sym} 1000 170 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 140 0 0 {name=CW12 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1100 110 0 1 {name=l219 lab=otn}
C {lab_pin.sym} 1100 170 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MFP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -510 0 1 {name=l221 lab=dp}
C {lab_pin.sym} 580 -480 0 0 {name=l222 lab=vbs}
C {lab_pin.sym} 620 -450 0 1 {name=l223 lab=xp}
C {lab_pin.sym} 620 -480 0 1 {name=l224 lab=vdd}
T {folds the follower drain up by its VGS; short, so the fold node stays fast} 660 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -380 0 0 {name=MSP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l225 lab=xp}
C {lab_pin.sym} 580 -380 0 0 {name=l226 lab=vbn}
C {lab_pin.sym} 620 -350 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 620 -380 0 1 {name=l228 lab=vss}
T {sink of the folded share, half a unit} 660 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -480 0 0 {name=MFN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l229 lab=dn}
C {lab_pin.sym} 1480 -480 0 0 {name=l230 lab=vbs}
C {lab_pin.sym} 1520 -450 0 1 {name=l231 lab=xn}
C {lab_pin.sym} 1520 -480 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -380 0 0 {name=MSN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 1 {name=l233 lab=xn}
C {lab_pin.sym} 1480 -380 0 0 {name=l234 lab=vbn}
C {lab_pin.sym} 1520 -350 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1520 -380 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MR2 l=2.56u w=1.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l237 lab=sp}
C {lab_pin.sym} 280 -100 0 0 {name=l238 lab=vtune}
C {lab_pin.sym} 320 -70 0 1 {name=l239 lab=sn}
C {lab_pin.sym} 320 -100 0 1 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 140 0 0 {name=CW13 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1200 110 0 1 {name=l241 lab=dp}
C {lab_pin.sym} 1200 170 0 1 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 140 0 0 {name=CW14 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1300 110 0 1 {name=l243 lab=dn}
C {lab_pin.sym} 1300 170 0 1 {name=l244 lab=vss}
