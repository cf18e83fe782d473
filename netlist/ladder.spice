* ----------------------------------------------------------------------
* ladder.spice  Third-order elliptic gm-C ladder with test mode
* ----------------------------------------------------------------------
* Node values per side are twice the differential ones for G = 40 uS:
* C1 = C3 = 7.22 pF, C2 = 1.99 pF (floating, n1 to n3 on each side).


.subckt ladder vinp vinn n1p n1n n3p n3n test vtune vcm vbp vbpc vbn vbnc vbs vdd vss

* input, 2G into n1
xin vinp vinn n1p n1n cmfb1 n1p n1n cmfb1 vtune vbp vbpc vbn vbs vdd vss gm_cell

* gyrator and terminations
xgy n1p n1n n3p n3n nlp nln cmfb1 cmfb3 test vtune vcm vbp vbpc vbn vbs vdd vss gyrator

* return half: -G into n1, +G into n3
xgl nlp nln n1n n1p cmfb1 n3p n3n cmfb3 vtune vbp vbpc vbn vbs vdd vss gm_return

* test mode: G/4 of reversed sign from (v3 - v1)/2 into n3
xtest n3p n3n n1p n1n n3p n3n n3p n3n test vtune vbp vbn vbnc vbs vdd vss gm_test

* common mode of n1 and n3
xcm1 n1p n1n vcm cmfb1 vbn vdd vss cmfb
xcm3 n3p n3n vcm cmfb3 vbn vdd vss cmfb

* C1 and C3, four units a side
xc1p1 n1p vss cap_cmim w=49u l=49u
xc1p2 n1p vss cap_cmim w=49u l=49u
xc1p3 n1p vss cap_cmim w=49u l=49u
xc1p4 n1p vss cap_cmim w=49u l=49u
xc1n1 n1n vss cap_cmim w=49u l=49u
xc1n2 n1n vss cap_cmim w=49u l=49u
xc1n3 n1n vss cap_cmim w=49u l=49u
xc1n4 n1n vss cap_cmim w=49u l=49u
xc3p1 n3p vss cap_cmim w=49u l=49u
xc3p2 n3p vss cap_cmim w=49u l=49u
xc3p3 n3p vss cap_cmim w=49u l=49u
xc3p4 n3p vss cap_cmim w=49u l=49u
xc3n1 n3n vss cap_cmim w=49u l=49u
xc3n2 n3n vss cap_cmim w=49u l=49u
xc3n3 n3n vss cap_cmim w=49u l=49u
xc3n4 n3n vss cap_cmim w=49u l=49u

* C2, one unit a side; its bottom plate sits on n1
xc2p n3p n1p cap_cmim w=51.5u l=51.5u
xc2n n3n n1n cap_cmim w=51.5u l=51.5u
xw2p n1p vss cparasitic C=0.2p
xw2n n1n vss cparasitic C=0.2p
.ends ladder
