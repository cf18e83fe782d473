v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------} -400 -640 0 0 0.3 0.3 {}
T {cmfb.sch  Gate-sensing common-mode feedback amplifier} -400 -620 0 0 0.3 0.3 {}
T {---------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -380 -540 0 0 {name=p1 lab=inp}
C {iopin.sym} -380 -510 0 0 {name=p2 lab=inn}
C {iopin.sym} -380 -480 0 0 {name=p3 lab=vcm}
C {iopin.sym} -380 -450 0 0 {name=p4 lab=out}
C {iopin.sym} -380 -420 0 0 {name=p5 lab=vbn}
C {iopin.sym} -380 -390 0 0 {name=p6 lab=vdd}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=vss}
T {Sense pairs} 0 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MSP l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=sense}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=tail_p}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=vss}
T {wide for low VGS, gates only on the node} 60 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=MRP l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l5 lab=out}
C {lab_pin.sym} 280 -380 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 320 -350 0 1 {name=l7 lab=tail_p}
C {lab_pin.sym} 320 -380 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -280 0 0 {name=MTP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -310 0 1 {name=l9 lab=tail_p}
C {lab_pin.sym} 130 -280 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 170 -250 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 170 -280 0 1 {name=l12 lab=vss}
T {quarter unit, W/L 1 tracks the unit best} 210 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -380 0 0 {name=MSN l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -410 0 1 {name=l13 lab=sense}
C {lab_pin.sym} 880 -380 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 920 -350 0 1 {name=l15 lab=tail_n}
C {lab_pin.sym} 920 -380 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -380 0 0 {name=MRN l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1180 -380 0 0 {name=l18 lab=vcm}
C {lab_pin.sym} 1220 -350 0 1 {name=l19 lab=tail_n}
C {lab_pin.sym} 1220 -380 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -280 0 0 {name=MTN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -310 0 1 {name=l21 lab=tail_n}
C {lab_pin.sym} 1030 -280 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1070 -250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1070 -280 0 1 {name=l24 lab=vss}
T {Loads} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -480 0 0 {name=MDO l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -480 0 0 {name=l26 lab=out}
C {lab_pin.sym} 320 -450 0 1 {name=l27 lab=out}
C {lab_pin.sym} 320 -480 0 1 {name=l28 lab=vdd}
T {as the trimmed share: out sits near vbp at balance} 360 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MDS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 -480 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 20 -450 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 20 -480 0 1 {name=l32 lab=vdd}
T {matches the drain of the sense side} 60 -490 0 0 0.2 0.2 {}
T {Low-node catch} 1500 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -480 0 0 {name=MCS l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -510 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1480 -480 0 0 {name=l34 lab=sense}
C {lab_pin.sym} 1520 -450 0 1 {name=l35 lab=catch}
C {lab_pin.sym} 1520 -480 0 1 {name=l36 lab=vdd}
T {copy of the sense-side current} 1560 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -380 0 0 {name=MCR l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -410 0 1 {name=l37 lab=catch}
C {lab_pin.sym} 1480 -380 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1520 -350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1520 -380 0 1 {name=l40 lab=vss}
T {small reference: catch falls only when the sense side starves} 1560 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -480 0 0 {name=MCP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -510 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1780 -480 0 0 {name=l42 lab=catch}
C {lab_pin.sym} 1820 -450 0 1 {name=l43 lab=inp}
C {lab_pin.sym} 1820 -480 0 1 {name=l44 lab=vdd}
T {pulls a low node up, off in normal operation} 1860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -480 0 0 {name=MCN l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -510 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2080 -480 0 0 {name=l46 lab=catch}
C {lab_pin.sym} 2120 -450 0 1 {name=l47 lab=inn}
C {lab_pin.sym} 2120 -480 0 1 {name=l48 lab=vdd}
T {Estimated wire loads} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 20 0 0 {name=CW1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 -10 0 1 {name=l49 lab=out}
C {lab_pin.sym} 0 50 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 20 0 0 {name=CW2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 100 -10 0 1 {name=l51 lab=sense}
C {lab_pin.sym} 100 50 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 20 0 0 {name=CW3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 200 -10 0 1 {name=l53 lab=tail_p}
C {lab_pin.sym} 200 50 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 20 0 0 {name=CW4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 -10 0 1 {name=l55 lab=tail_n}
C {lab_pin.sym} 300 50 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 20 0 0 {name=CW5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 -10 0 1 {name=l57 lab=inp}
C {lab_pin.sym} 400 50 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 20 0 0 {name=CW6 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 500 -10 0 1 {name=l59 lab=inn}
C {lab_pin.sym} 500 50 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 20 0 0 {name=CW7 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 -10 0 1 {name=l61 lab=catch}
C {lab_pin.sym} 600 50 0 1 {name=l62 lab=vss}
