* ----------------------------------------------------------------------
* gyrator.spice  Floating-inductor gyrator: xg1, xg3, nl CMFB, CL
* ----------------------------------------------------------------------
* xg1 and xg3 must match (Gm1 = Gm3), so this block is drawn with
* common-centroid matching. CL is 7.50 pF differential, 15.0 pF a side.

.subckt gyrator n1p n1n n3p n3n nlp nln cmfb1 cmfb3 test vtune vcm
+ vbp vbpc vbn vbs vdd vss

* forward halves and terminations
xg1 n1p n1n nlp nln cmfbl n1n n1p cmfb1 n3n n3p test vtune vbp vbpc vbn vbs vdd vss gm_term
xg3 n3p n3n nln nlp cmfbl n3n n3p cmfb3 n1n n1p test vtune vbp vbpc vbn vbs vdd vss gm_term

* common mode of nl
xcml nlp nln vcm cmfbl vbn vdd vss cmfb

* CL, four units a side
xclp1 nlp vss cap_cmim w=50u l=50u
xclp2 nlp vss cap_cmim w=50u l=50u
xclp3 nlp vss cap_cmim w=50u l=50u
xclp4 nlp vss cap_cmim w=50u l=50u
xcln1 nln vss cap_cmim w=50u l=50u
xcln2 nln vss cap_cmim w=50u l=50u
xcln3 nln vss cap_cmim w=50u l=50u
xcln4 nln vss cap_cmim w=50u l=50u
.ends gyrator
