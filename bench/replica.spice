* ----------------------------------------------------------------------
* replica.spice  First-order replica section that sets vtune
* ----------------------------------------------------------------------
* Stands where the later master-slave loop will sit. Two ladder cells
* make H = 2G / (s C + 2G), DC gain 1, so mismatch cannot rail it. With
* 16.52 pF differential (33.04 pF a side) its -3 dB frequency equals the
* ripple edge fp = 770.7 kHz when G = 40 uS.

.subckt replica inp inn outp outn vtune vcm vdd vss
xbias vbp vbpc vbn vbnc vcm vdd vss bias
xa inp inn outp outn cmfb outp outn cmfb vtune vbp vbpc vdd vss gm_cell
xb outp outn outn outp cmfb outn outp cmfb vtune vbp vbpc vdd vss gm_cell
xcm outp outn vcm cmfb vbn vdd vss cmfb

* 8 units of 4.13 pF a side
xcp1 outp vss cap_cmim w=52.4u l=52.4u
xcp2 outp vss cap_cmim w=52.4u l=52.4u
xcp3 outp vss cap_cmim w=52.4u l=52.4u
xcp4 outp vss cap_cmim w=52.4u l=52.4u
xcp5 outp vss cap_cmim w=52.4u l=52.4u
xcp6 outp vss cap_cmim w=52.4u l=52.4u
xcp7 outp vss cap_cmim w=52.4u l=52.4u
xcp8 outp vss cap_cmim w=52.4u l=52.4u
xcn1 outn vss cap_cmim w=52.4u l=52.4u
xcn2 outn vss cap_cmim w=52.4u l=52.4u
xcn3 outn vss cap_cmim w=52.4u l=52.4u
xcn4 outn vss cap_cmim w=52.4u l=52.4u
xcn5 outn vss cap_cmim w=52.4u l=52.4u
xcn6 outn vss cap_cmim w=52.4u l=52.4u
xcn7 outn vss cap_cmim w=52.4u l=52.4u
xcn8 outn vss cap_cmim w=52.4u l=52.4u
.ends replica
