v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {}
T {gm_test.sch  Split test-mode transconductor, clipped and linear halves} -400 -620 0 0 0.3 0.3 {}
T {---------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -380 -540 0 0 {name=p1 lab=inp}
C {iopin.sym} -380 -510 0 0 {name=p2 lab=inn}
C {iopin.sym} -380 -480 0 0 {name=p3 lab=refp}
C {iopin.sym} -380 -450 0 0 {name=p4 lab=refn}
C {iopin.sym} -380 -420 0 0 {name=p5 lab=opa}
C {iopin.sym} -380 -390 0 0 {name=p6 lab=ona}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=opb}
C {iopin.sym} -380 -330 0 0 {name=p8 lab=onb}
C {iopin.sym} -380 -300 0 0 {name=p9 lab=test}
C {iopin.sym} -380 -270 0 0 {name=p10 lab=vtune}
C {iopin.sym} -380 -240 0 0 {name=p11 lab=vbp}
C {iopin.sym} -380 -210 0 0 {name=p12 lab=vbn}
C {iopin.sym} -380 -180 0 0 {name=p13 lab=vbnc}
C {iopin.sym} -380 -150 0 0 {name=p14 lab=vbs}
C {iopin.sym} -380 -120 0 0 {name=p15 lab=vdd}
C {iopin.sym} -380 -90 0 0 {name=p16 lab=vss}
T {Enable} 0 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l2 lab=test}
C {lab_pin.sym} 20 -450 0 1 {name=l3 lab=testb}
C {lab_pin.sym} 20 -480 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -510 0 1 {name=l5 lab=testb}
C {lab_pin.sym} 380 -480 0 0 {name=l6 lab=test}
C {lab_pin.sym} 420 -450 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -480 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -480 0 0 {name=MGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 780 -480 0 0 {name=l10 lab=testb}
C {lab_pin.sym} 820 -450 0 1 {name=l11 lab=gp}
C {lab_pin.sym} 820 -480 0 1 {name=l12 lab=vdd}
T {pass vbp in test mode} 860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -480 0 0 {name=MGU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 -480 0 0 {name=l14 lab=test}
C {lab_pin.sym} 1220 -450 0 1 {name=l15 lab=gp}
C {lab_pin.sym} 1220 -480 0 1 {name=l16 lab=vdd}
T {sources off in normal mode} 1260 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=MGC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 1 {name=l17 lab=gc}
C {lab_pin.sym} 1580 -480 0 0 {name=l18 lab=test}
C {lab_pin.sym} 1620 -450 0 1 {name=l19 lab=vbnc}
C {lab_pin.sym} 1620 -480 0 1 {name=l20 lab=vss}
T {cascode gate in test mode} 1660 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -480 0 0 {name=MGO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -510 0 1 {name=l21 lab=gc}
C {lab_pin.sym} 1980 -480 0 0 {name=l22 lab=testb}
C {lab_pin.sym} 2020 -450 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2020 -480 0 1 {name=l24 lab=vss}
T {outputs open in normal mode} 2060 -490 0 0 0.2 0.2 {}
T {Clipped half, reversed polarity, 3G/4} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPAP l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -220 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 20 -190 0 1 {name=l27 lab=dap}
C {lab_pin.sym} 20 -220 0 1 {name=l28 lab=vdd}
T {follower, extra and fold currents} 60 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -220 0 0 {name=M1AP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=l29 lab=dap}
C {lab_pin.sym} 380 -220 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 420 -190 0 1 {name=l31 lab=sap}
C {lab_pin.sym} 420 -220 0 1 {name=l32 lab=vss}
T {gates on inp and refn, so S sits at their mean and the input common modes cancel} 460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=M2AP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 1 {name=l33 lab=dap}
C {lab_pin.sym} 780 -220 0 0 {name=l34 lab=refn}
C {lab_pin.sym} 820 -190 0 1 {name=l35 lab=sap}
C {lab_pin.sym} 820 -220 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -220 0 0 {name=MFAP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 1 {name=l37 lab=dap}
C {lab_pin.sym} 1180 -220 0 0 {name=l38 lab=vbs}
C {lab_pin.sym} 1220 -190 0 1 {name=l39 lab=xap}
C {lab_pin.sym} 1220 -220 0 1 {name=l40 lab=vdd}
T {folds the follower drain up by its VGS} 1260 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -220 0 0 {name=MSAP l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -250 0 1 {name=l41 lab=xap}
C {lab_pin.sym} 1580 -220 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1620 -190 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 -220 0 1 {name=l44 lab=vss}
T {long sink, so X keeps its gain down to the clip} 1660 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -220 0 0 {name=MKAP l=1u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 1 {name=l45 lab=sap}
C {lab_pin.sym} 1980 -220 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 2020 -190 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 -220 0 1 {name=l48 lab=vss}
T {extra follower current, which M3 does not carry, fixed part} 2060 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -220 0 0 {name=M3AP l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -250 0 1 {name=l49 lab=sap}
C {lab_pin.sym} 2380 -220 0 0 {name=l50 lab=xap}
C {lab_pin.sym} 2420 -190 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2420 -220 0 1 {name=l52 lab=vss}
T {mirror master, short fingers so X stays fast} 2460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -220 0 0 {name=M5AP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -250 0 1 {name=l53 lab=cap}
C {lab_pin.sym} 2780 -220 0 0 {name=l54 lab=xap}
C {lab_pin.sym} 2820 -190 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2820 -220 0 1 {name=l56 lab=vss}
T {one finger of M3, a quarter} 2860 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MCAP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l57 lab=opa}
C {lab_pin.sym} -20 -120 0 0 {name=l58 lab=gc}
C {lab_pin.sym} 20 -90 0 1 {name=l59 lab=cap}
C {lab_pin.sym} 20 -120 0 1 {name=l60 lab=vss}
T {p copy to opa, so the current grows with inp} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -120 0 0 {name=MOAP l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 420 -90 0 1 {name=l63 lab=opa}
C {lab_pin.sym} 420 -120 0 1 {name=l64 lab=vdd}
T {balances the copy, so n3 keeps its common mode} 460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -120 0 0 {name=MPAN l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 780 -120 0 0 {name=l66 lab=gp}
C {lab_pin.sym} 820 -90 0 1 {name=l67 lab=dan}
C {lab_pin.sym} 820 -120 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=M1AN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -150 0 1 {name=l69 lab=dan}
C {lab_pin.sym} 1180 -120 0 0 {name=l70 lab=refp}
C {lab_pin.sym} 1220 -90 0 1 {name=l71 lab=san}
C {lab_pin.sym} 1220 -120 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=M2AN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -150 0 1 {name=l73 lab=dan}
C {lab_pin.sym} 1580 -120 0 0 {name=l74 lab=inn}
C {lab_pin.sym} 1620 -90 0 1 {name=l75 lab=san}
C {lab_pin.sym} 1620 -120 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -120 0 0 {name=MFAN l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -150 0 1 {name=l77 lab=dan}
C {lab_pin.sym} 1980 -120 0 0 {name=l78 lab=vbs}
C {lab_pin.sym} 2020 -90 0 1 {name=l79 lab=xan}
C {lab_pin.sym} 2020 -120 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -120 0 0 {name=MSAN l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -150 0 1 {name=l81 lab=xan}
C {lab_pin.sym} 2380 -120 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 2420 -90 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2420 -120 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -120 0 0 {name=MKAN l=1u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -150 0 1 {name=l85 lab=san}
C {lab_pin.sym} 2780 -120 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 2820 -90 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2820 -120 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M3AN l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l89 lab=san}
C {lab_pin.sym} -20 -20 0 0 {name=l90 lab=xan}
C {lab_pin.sym} 20 10 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=M5AN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l93 lab=can}
C {lab_pin.sym} 380 -20 0 0 {name=l94 lab=xan}
C {lab_pin.sym} 420 10 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 420 -20 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MCAN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l97 lab=ona}
C {lab_pin.sym} 780 -20 0 0 {name=l98 lab=gc}
C {lab_pin.sym} 820 10 0 1 {name=l99 lab=can}
C {lab_pin.sym} 820 -20 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -20 0 0 {name=MOAN l=3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1180 -20 0 0 {name=l102 lab=gp}
C {lab_pin.sym} 1220 10 0 1 {name=l103 lab=ona}
C {lab_pin.sym} 1220 -20 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -20 0 0 {name=MRA1 l=2.56u w=1.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -50 0 1 {name=l105 lab=sap}
C {lab_pin.sym} 1580 -20 0 0 {name=l106 lab=vtune}
C {lab_pin.sym} 1620 10 0 1 {name=l107 lab=san}
C {lab_pin.sym} 1620 -20 0 1 {name=l108 lab=vss}
T {three units of gm_cell's triode give 3G, a quarter to each output} 1660 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -20 0 0 {name=MRA2 l=2.56u w=1.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -50 0 1 {name=l109 lab=sap}
C {lab_pin.sym} 1980 -20 0 0 {name=l110 lab=vtune}
C {lab_pin.sym} 2020 10 0 1 {name=l111 lab=san}
C {lab_pin.sym} 2020 -20 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -20 0 0 {name=MRA3 l=2.56u w=1.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -50 0 1 {name=l113 lab=sap}
C {lab_pin.sym} 2380 -20 0 0 {name=l114 lab=vtune}
C {lab_pin.sym} 2420 10 0 1 {name=l115 lab=san}
C {lab_pin.sym} 2420 -20 0 1 {name=l116 lab=vss}
T {Clip servo} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MQAP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l229 lab=kq}
C {lab_pin.sym} -20 240 0 0 {name=l230 lab=xap}
C {lab_pin.sym} 20 270 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l232 lab=vss}
T {one finger of M3 each, a quarter, so X is loaded little} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MQAN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l233 lab=kq}
C {lab_pin.sym} 380 240 0 0 {name=l234 lab=xan}
C {lab_pin.sym} 420 270 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 420 240 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=MKD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l238 lab=km}
C {lab_pin.sym} 820 270 0 1 {name=l239 lab=km}
C {lab_pin.sym} 820 240 0 1 {name=l240 lab=vdd}
T {returns the sum of the copies to kg} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MKM l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l242 lab=km}
C {lab_pin.sym} 1220 270 0 1 {name=l243 lab=kg}
C {lab_pin.sym} 1220 240 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MKR l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l245 lab=kg}
C {lab_pin.sym} 1580 240 0 0 {name=l246 lab=vbn}
C {lab_pin.sym} 1620 270 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1620 240 0 1 {name=l248 lab=vss}
T {own source of half the clip current, from vbn} 1660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=MKC l=14u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 210 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1980 240 0 0 {name=l250 lab=kg}
C {lab_pin.sym} 2020 270 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 2020 240 0 1 {name=l252 lab=vss}
T {holds the servo well below the oscillation} 2060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=MQC l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 210 0 1 {name=l260 lab=km}
C {lab_pin.sym} 2380 240 0 0 {name=l261 lab=vbnc}
C {lab_pin.sym} 2420 270 0 1 {name=l262 lab=kq}
C {lab_pin.sym} 2420 240 0 1 {name=l263 lab=vss}
T {cascode like MCAP, so the copies sit at the drain voltage of M3} 2460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=MKSP l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 210 0 1 {name=l266 lab=sap}
C {lab_pin.sym} 2780 240 0 0 {name=l267 lab=kg}
C {lab_pin.sym} 2820 270 0 1 {name=l268 lab=vss}
C {lab_pin.sym} 2820 240 0 1 {name=l269 lab=vss}
T {servoed part of the extra current, long so the servo is slow} 2860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 240 0 0 {name=MKSN l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 210 0 1 {name=l270 lab=san}
C {lab_pin.sym} 3180 240 0 0 {name=l271 lab=kg}
C {lab_pin.sym} 3220 270 0 1 {name=l272 lab=vss}
C {lab_pin.sym} 3220 240 0 1 {name=l273 lab=vss}
T {Linear half, normal polarity, G/2} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l118 lab=gp}
C {lab_pin.sym} 20 530 0 1 {name=l119 lab=dbp}
C {lab_pin.sym} 20 500 0 1 {name=l120 lab=vdd}
T {follower and fold currents} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M1BP l=1u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l121 lab=dbp}
C {lab_pin.sym} 380 500 0 0 {name=l122 lab=inp}
C {lab_pin.sym} 420 530 0 1 {name=l123 lab=sbp}
C {lab_pin.sym} 420 500 0 1 {name=l124 lab=vss}
T {gates as in the clipped half} 460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M2BP l=1u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l125 lab=dbp}
C {lab_pin.sym} 780 500 0 0 {name=l126 lab=refn}
C {lab_pin.sym} 820 530 0 1 {name=l127 lab=sbp}
C {lab_pin.sym} 820 500 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MFBP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l129 lab=dbp}
C {lab_pin.sym} 1180 500 0 0 {name=l130 lab=vbs}
C {lab_pin.sym} 1220 530 0 1 {name=l131 lab=xbp}
C {lab_pin.sym} 1220 500 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MSBP l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l133 lab=xbp}
C {lab_pin.sym} 1580 500 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 1620 530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l136 lab=vss}
T {sink of the folded share} 1660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M3BP l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l137 lab=sbp}
C {lab_pin.sym} 1980 500 0 0 {name=l138 lab=xbp}
C {lab_pin.sym} 2020 530 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l140 lab=vss}
T {mirror master} 2060 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=M5BP l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l141 lab=cbp}
C {lab_pin.sym} 2380 500 0 0 {name=l142 lab=xbp}
C {lab_pin.sym} 2420 530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l144 lab=vss}
T {one finger of M3, a half} 2460 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MCBP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l145 lab=onb}
C {lab_pin.sym} 2780 500 0 0 {name=l146 lab=gc}
C {lab_pin.sym} 2820 530 0 1 {name=l147 lab=cbp}
C {lab_pin.sym} 2820 500 0 1 {name=l148 lab=vss}
T {p copy to onb, normal polarity} 2860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MOBP l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l150 lab=gp}
C {lab_pin.sym} 20 630 0 1 {name=l151 lab=onb}
C {lab_pin.sym} 20 600 0 1 {name=l152 lab=vdd}
T {balances the copy} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPBN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l154 lab=gp}
C {lab_pin.sym} 420 630 0 1 {name=l155 lab=dbn}
C {lab_pin.sym} 420 600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M1BN l=1u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l157 lab=dbn}
C {lab_pin.sym} 780 600 0 0 {name=l158 lab=refp}
C {lab_pin.sym} 820 630 0 1 {name=l159 lab=sbn}
C {lab_pin.sym} 820 600 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M2BN l=1u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l161 lab=dbn}
C {lab_pin.sym} 1180 600 0 0 {name=l162 lab=inn}
C {lab_pin.sym} 1220 630 0 1 {name=l163 lab=sbn}
C {lab_pin.sym} 1220 600 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MFBN l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l165 lab=dbn}
C {lab_pin.sym} 1580 600 0 0 {name=l166 lab=vbs}
C {lab_pin.sym} 1620 630 0 1 {name=l167 lab=xbn}
C {lab_pin.sym} 1620 600 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MSBN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l169 lab=xbn}
C {lab_pin.sym} 1980 600 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 2020 630 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M3BN l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l173 lab=sbn}
C {lab_pin.sym} 2380 600 0 0 {name=l174 lab=xbn}
C {lab_pin.sym} 2420 630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=M5BN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l177 lab=cbn}
C {lab_pin.sym} 2780 600 0 0 {name=l178 lab=xbn}
C {lab_pin.sym} 2820 630 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MCBN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l181 lab=opb}
C {lab_pin.sym} -20 700 0 0 {name=l182 lab=gc}
C {lab_pin.sym} 20 730 0 1 {name=l183 lab=cbn}
C {lab_pin.sym} 20 700 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MOBN l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l186 lab=gp}
C {lab_pin.sym} 420 730 0 1 {name=l187 lab=opb}
C {lab_pin.sym} 420 700 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MRB1 l=2.56u w=1.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l189 lab=sbp}
C {lab_pin.sym} 780 700 0 0 {name=l190 lab=vtune}
C {lab_pin.sym} 820 730 0 1 {name=l191 lab=sbn}
C {lab_pin.sym} 820 700 0 1 {name=l192 lab=vss}
T {one unit gives G, a half to each output} 860 690 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 940 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 910 0 1 {name=l193 lab=xap}
C {lab_pin.sym} 0 970 0 1 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 940 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 100 910 0 1 {name=l195 lab=xan}
C {lab_pin.sym} 100 970 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 940 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 910 0 1 {name=l197 lab=sap}
C {lab_pin.sym} 200 970 0 1 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 940 0 0 {name=CW4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 910 0 1 {name=l199 lab=san}
C {lab_pin.sym} 300 970 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 940 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 910 0 1 {name=l201 lab=dap}
C {lab_pin.sym} 400 970 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 940 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 500 910 0 1 {name=l203 lab=dan}
C {lab_pin.sym} 500 970 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 940 0 0 {name=CW7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 910 0 1 {name=l205 lab=xbp}
C {lab_pin.sym} 600 970 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 940 0 0 {name=CW8 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 700 910 0 1 {name=l207 lab=xbn}
C {lab_pin.sym} 700 970 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 940 0 0 {name=CW9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 910 0 1 {name=l209 lab=sbp}
C {lab_pin.sym} 800 970 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 940 0 0 {name=CW10 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 910 0 1 {name=l211 lab=sbn}
C {lab_pin.sym} 900 970 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 940 0 0 {name=CW11 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 910 0 1 {name=l213 lab=dbp}
C {lab_pin.sym} 1000 970 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 940 0 0 {name=CW12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 910 0 1 {name=l215 lab=dbn}
C {lab_pin.sym} 1100 970 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 940 0 0 {name=CW13 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 910 0 1 {name=l217 lab=opa}
C {lab_pin.sym} 1200 970 0 1 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 940 0 0 {name=CW14 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1300 910 0 1 {name=l219 lab=ona}
C {lab_pin.sym} 1300 970 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 940 0 0 {name=CW15 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1400 910 0 1 {name=l221 lab=opb}
C {lab_pin.sym} 1400 970 0 1 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 940 0 0 {name=CW16 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 910 0 1 {name=l223 lab=onb}
C {lab_pin.sym} 1500 970 0 1 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 940 0 0 {name=CW17 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 910 0 1 {name=l225 lab=gp}
C {lab_pin.sym} 1600 970 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 940 0 0 {name=CW18 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1700 910 0 1 {name=l227 lab=gc}
C {lab_pin.sym} 1700 970 0 1 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 940 0 0 {name=CW19 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 910 0 1 {name=l253 lab=km}
C {lab_pin.sym} 1800 970 0 1 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 940 0 0 {name=CW20 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1900 910 0 1 {name=l255 lab=kg}
C {lab_pin.sym} 1900 970 0 1 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 940 0 0 {name=CW21 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2000 910 0 1 {name=l264 lab=kq}
C {lab_pin.sym} 2000 970 0 1 {name=l265 lab=vss}
T {Loop compensation} 0 1060 0 0 0.3 0.3 {}
T {X to D across each fold device, so the follower loop bypasses the fold pole and keeps its margin at the clip} 0 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1160 0 0 {name=CXAP model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 1 {name=l274 lab=xap}
C {lab_pin.sym} 0 1190 0 1 {name=l275 lab=dap}
C {sg13g2_pr/cap_cmim.sym} 100 1160 0 0 {name=CXAN model=cap_cmim w=5.16u l=5.16u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1130 0 1 {name=l276 lab=xan}
C {lab_pin.sym} 100 1190 0 1 {name=l277 lab=dan}
C {sg13g2_pr/cap_cmim.sym} 200 1160 0 0 {name=CXBP model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1130 0 1 {name=l278 lab=xbp}
C {lab_pin.sym} 200 1190 0 1 {name=l279 lab=dbp}
C {sg13g2_pr/cap_cmim.sym} 300 1160 0 0 {name=CXBN model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1130 0 1 {name=l280 lab=xbn}
C {lab_pin.sym} 300 1190 0 1 {name=l281 lab=dbn}
