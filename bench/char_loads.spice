* tatune char_loads: CMFB, buffer and slicer inputs, and the ladder's own capacitors

vdd    vdd   0  {vdd}
vtest  test  0  dc 0
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

* drives of n1 and n3 about their common modes (cm1, cm3 from vcm)
vs1    s1    0  dc 0 ac 0
vs3    s3    0  dc 0 ac 0
e1p    d1p   0  vol='v(vcm) + {cm1} + v(s1)/2'
e1n    d1n   0  vol='v(vcm) + {cm1} - v(s1)/2'
e3p    d3p   0  vol='v(vcm) + {cm3} + v(s3)/2'
e3n    d3n   0  vol='v(vcm) + {cm3} - v(s3)/2'

* the slicer's own drives of n3 and n1, and sl across its input
vt3    t3    0  dc 0 ac 0
vt1    t1    0  dc 0 ac 0
vsl    sl    0  dc 0
et3p   dt3p  0  vol='v(vcm) + {cm3} + v(t3)/2 + v(sl)/2'
et3n   dt3n  0  vol='v(vcm) + {cm3} - v(t3)/2 - v(sl)/2'
et1p   dt1p  0  vol='v(vcm) + {cm1} + v(t1)/2 - v(sl)/2'
et1n   dt1n  0  vol='v(vcm) + {cm1} - v(t1)/2 + v(sl)/2'

* CMFB amplifier on n1 and buffer on n3; the ammeters read the current into each pin
vcmp   d1p   cmp  0
vcmn   d1n   cmn  0
xcm    cmp cmn vcm cmfbo vbn vdd 0 cmfb
vbfp   d3p   bfp  0
vbfn   d3n   bfn  0
xbuf   bfp bfn boutp boutn vbn vbp vdd 0 buffer
cloadp boutp 0  2p
cloadn boutn 0  2p

* slicer, a gates on n3p and n1n, b gates on n1p and n3n
vs3p   dt3p  s3p  0
vs3n   dt3n  s3n  0
vs1p   dt1p  s1p  0
vs1n   dt1n  s1n  0
xslc   s3p s1n s1p s3n osc test vbn vbp vdd 0 slicer
closc  osc   0  20f

* ladder capacitors, lines taken from the ladder netlist
vc1p   d1p   c1p  0
vc1n   d1n   c1n  0
vc3p   d3p   c3p  0
vc3n   d3n   c3n  0
xcaps  c1p c1n c3p c3n 0 ladder_caps

.csparam high={vdd}
.csparam swing=0.02

.control
alter vs1 acmag = 1
ac dec 5 1k 10meg
write char_loads_n1.raw i(vcmp) i(vcmn) i(vc1p) i(vc1n) i(vc3p) i(vc3n)
alter vs1 acmag = 0
alter vs3 acmag = 1
ac dec 10 100 100meg
write char_loads_n3.raw i(vbfp) i(vbfn) i(vc1p) i(vc1n) i(vc3p) i(vc3n) v(boutp) v(boutn)
alter vs3 acmag = 0
alter vt3 acmag = 1
ac dec 5 1k 10meg
write char_loads_off_t3.raw i(vs3p) i(vs3n) i(vs1p) i(vs1n)
alter vt3 acmag = 0
alter vt1 acmag = 1
ac dec 5 1k 10meg
write char_loads_off_t1.raw i(vs3p) i(vs3n) i(vs1p) i(vs1n)
alter vt1 acmag = 0

* test mode, with the slicer settled either way by half the design swing
alter vtest dc = $&high
alter vsl dc = $&swing
alter vt3 acmag = 1
ac dec 5 1k 10meg
write char_loads_on_t3.raw i(vs3p) i(vs3n) i(vs1p) i(vs1n)
alter vt3 acmag = 0
alter vt1 acmag = 1
ac dec 5 1k 10meg
write char_loads_on_t1.raw i(vs3p) i(vs3n) i(vs1p) i(vs1n)
alter vt1 acmag = 0
let swing = -swing
alter vsl dc = $&swing
alter vt3 acmag = 1
ac dec 5 1k 10meg
write char_loads_flip_t3.raw i(vs3p) i(vs3n) i(vs1p) i(vs1n)
alter vt3 acmag = 0
alter vt1 acmag = 1
ac dec 5 1k 10meg
write char_loads_flip_t1.raw i(vs3p) i(vs3n) i(vs1p) i(vs1n)
.endc
.end
