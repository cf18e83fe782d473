* tatune char_xtest: both halves of gm_test with its pins held at the nodes' common modes, test mode off and on

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  dc 0
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

* drives of n3 (inp, inn), n1 (refp, refn) and the outputs about each node's
* common mode (cm3, cm1 from vcm); sr drives the resonance, v1 = -v3, for the sweep
vs3    s3    0  dc 0 ac 0
vs1    s1    0  dc 0 ac 0
vso    so    0  dc 0 ac 0
vsr    sr    0  dc 0
e3p    d3p   0  vol='v(vcm) + {cm3} + (v(s3) + v(sr))/2'
e3n    d3n   0  vol='v(vcm) + {cm3} - (v(s3) + v(sr))/2'
e1p    d1p   0  vol='v(vcm) + {cm1} + (v(s1) - v(sr))/2'
e1n    d1n   0  vol='v(vcm) + {cm1} - (v(s1) - v(sr))/2'
eop    dop   0  vol='v(vcm) + {cm3} + v(so)/2'
eon    don   0  vol='v(vcm) + {cm3} - v(so)/2'

* the ammeters read the current into each pin; both output pairs sit on n3
vinp   d3p   inp  0
vinn   d3n   inn  0
vrefp  d1p   refp 0
vrefn  d1n   refn 0
vopa   dop   opa  0
vona   don   ona  0
vopb   dop   opb  0
vonb   don   onb  0

xdut   inp inn refp refn opa ona opb onb test vtune vbp vbn vbnc vbs vdd 0 gm_test

.csparam high={vdd}

.control
alter vs3 acmag = 1
ac dec 5 1k 10meg
write char_xtest_off_n3.raw i(vinp) i(vinn) i(vrefp) i(vrefn) i(vopa) i(vona) i(vopb) i(vonb)
alter vs3 acmag = 0
alter vs1 acmag = 1
ac dec 5 1k 10meg
write char_xtest_off_n1.raw i(vinp) i(vinn) i(vrefp) i(vrefn) i(vopa) i(vona) i(vopb) i(vonb)
alter vs1 acmag = 0
alter vso acmag = 1
ac dec 5 1k 10meg
write char_xtest_off_out.raw i(vinp) i(vinn) i(vrefp) i(vrefn) i(vopa) i(vona) i(vopb) i(vonb)
alter vso acmag = 0

* test mode
alter vtest dc = $&high
alter vs3 acmag = 1
ac dec 5 1k 10meg
write char_xtest_on_n3.raw i(vinp) i(vinn) i(vrefp) i(vrefn) i(vopa) i(vona) i(vopb) i(vonb)
alter vs3 acmag = 0
alter vs1 acmag = 1
ac dec 5 1k 10meg
write char_xtest_on_n1.raw i(vinp) i(vinn) i(vrefp) i(vrefn) i(vopa) i(vona) i(vopb) i(vonb)
alter vs1 acmag = 0
alter vso acmag = 1
ac dec 5 1k 10meg
write char_xtest_on_out.raw i(vinp) i(vinn) i(vrefp) i(vrefn) i(vopa) i(vona) i(vopb) i(vonb)
alter vso acmag = 0
dc vsr -0.3 0.3 0.002
write char_xtest_dc.raw v(sr) i(vopa) i(vona) i(vopb) i(vonb)
.endc
.end
