* ----------------------------------------------------------------------
* tatune.spice  One channel: bias, ladder, output buffer, slicer
* ----------------------------------------------------------------------

.include ladder.spice

.subckt tatune vinp vinn voutp voutn vtune test osc vcm vdd vss
xbias vbp vbpc vbn vbnc vbs vcm vdd vss bias
xlad vinp vinn n1p n1n n3p n3n test vtune vcm vbp vbpc vbn vbnc vbs vdd vss ladder
xbuf n3p n3n voutp voutn vbn vbp vdd vss buffer
xslc n3p n1n n1p n3n osc test vbn vbp vdd vss slicer
.ends tatune
