* ----------------------------------------------------------------------
* replica.spice  Filter with the replica section that sets vtune
* ----------------------------------------------------------------------
* The replica stands where the later master-slave loop will sit, beside
* the filter and on the same bias lines. Two ladder cells make
* H = 2G / (s C + 2G), DC gain 1, so mismatch cannot rail it. With
* 16.52 pF differential (33.04 pF a side) its -3 dB frequency would equal the
* ripple edge fp = 770.7 kHz at G = 40 uS. Its units are 1% larger than that,
* which sets G 1% higher and puts the ladder's edge, with the drawn gyrator's
* wiring and the cells' excess phase, at 1.00 MHz at tt (ac bench). It has its own supply, so
* the filter's supply current stays its own.
*
* The filter's instances come first and in the order of tatune, so a
* mismatch sample draws the same devices in every deck.

.subckt tuned vinp vinn voutp voutn vtune test osc vcm vdd vss params: replica_ac=0
xbias vbp vbpc vbn vbnc vbs vcm vdd vss bias
xlad vinp vinn n1p n1n n3p n3n test vtune vcm vbp vbpc vbn vbnc vbs vdd vss ladder
xbuf n3p n3n voutp voutn vbn vbp vdd vss buffer
xslc n3p n1n n1p n3n osc test vbn vbp vdd vss slicer

* replica section
xa rip rin rop ron cmfbr rop ron cmfbr vtune vbp vbpc vbn vbs vddr vss gm_cell
xb rop ron ron rop cmfbr ron rop cmfbr vtune vbp vbpc vbn vbs vddr vss gm_cell
xcm rop ron vcm cmfbr vbn vddr vss cmfb

* 8 units of 4.17 pF a side
xcp1 rop vss cap_cmim w=52.66u l=52.66u
xcp2 rop vss cap_cmim w=52.66u l=52.66u
xcp3 rop vss cap_cmim w=52.66u l=52.66u
xcp4 rop vss cap_cmim w=52.66u l=52.66u
xcp5 rop vss cap_cmim w=52.66u l=52.66u
xcp6 rop vss cap_cmim w=52.66u l=52.66u
xcp7 rop vss cap_cmim w=52.66u l=52.66u
xcp8 rop vss cap_cmim w=52.66u l=52.66u
xcn1 ron vss cap_cmim w=52.66u l=52.66u
xcn2 ron vss cap_cmim w=52.66u l=52.66u
xcn3 ron vss cap_cmim w=52.66u l=52.66u
xcn4 ron vss cap_cmim w=52.66u l=52.66u
xcn5 ron vss cap_cmim w=52.66u l=52.66u
xcn6 ron vss cap_cmim w=52.66u l=52.66u
xcn7 ron vss cap_cmim w=52.66u l=52.66u
xcn8 ron vss cap_cmim w=52.66u l=52.66u

* replica supply and drive from vcm, 1 kOhm a side
vrsup vddr vss {vdd}
vrsig rsig vss dc 0 ac {replica_ac}
erp   rdp  vss vol='v(vcm) + v(rsig)/2'
ern   rdn  vss vol='v(vcm) - v(rsig)/2'
rrp   rdp  rip 1k
rrn   rdn  rin 1k
.ends tuned
