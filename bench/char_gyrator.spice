* tatune char_gyrator: the drawn gyrator as a three-port (n1, nl, n3) held at vcm

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  dc 0
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

* one drive for each port, switched on in turn by alter
vs1    s1    0  dc 0 ac 0
vsl    sl    0  dc 0 ac 0
vs3    s3    0  dc 0 ac 0

* common modes of the ladder's nodes, offsets from vcm
ecm1   vcm1  0  vol='v(vcm) + {cm1}'
ecml   vcml  0  vol='v(vcm) + {cml}'
ecm3   vcm3  0  vol='v(vcm) + {cm3}'

* every port held at its node's common mode; the ammeters read the current into each port
e1p    d1p   vcm1 s1 0 0.5
e1n    d1n   vcm1 s1 0 -0.5
elp    dlp   vcml sl 0 0.5
eln    dln   vcml sl 0 -0.5
e3p    d3p   vcm3 s3 0 0.5
e3n    d3n   vcm3 s3 0 -0.5
v1p    d1p   n1p  0
v1n    d1n   n1n  0
vlp    dlp   nlp  0
vln    dln   nln  0
v3p    d3p   n3p  0
v3n    d3n   n3n  0

* CMFB lines of n1 and n3 from amplifiers sensing the held levels; nl has its own in the block
xcm1   vcm1 vcm1 vcm cmfb1 vbn vdd 0 cmfb
xcm3   vcm3 vcm3 vcm cmfb3 vbn vdd 0 cmfb

xgy    n1p n1n n3p n3n nlp nln cmfb1 cmfb3 test vtune vcm vbp vbpc vbn vbs vdd 0 gyrator

* differential port currents for .noise, 1 V per A
h1a    n1a   0    v1p 0.5
h1     n1d   n1a  v1n -0.5
hla    nla   0    vlp 0.5
hl     nld   nla  vln -0.5
h3a    n3a   0    v3p 0.5
h3     n3d   n3a  v3n -0.5
h1la   n1la  n1d  vlp 0.5
h1l    n1ld  n1la vln -0.5
h3la   n3la  n3d  vlp 0.5
h3l    n3ld  n3la vln -0.5

.csparam high={vdd}

.control
alter vs1 acmag = 1
ac dec 5 1k 10meg
write char_gyrator_n1.raw i(v1p) i(v1n) i(vlp) i(vln) i(v3p) i(v3n)
alter vs1 acmag = 0
alter vsl acmag = 1
ac dec 5 1k 10meg
write char_gyrator_nl.raw i(v1p) i(v1n) i(vlp) i(vln) i(v3p) i(v3n)
alter vsl acmag = 0
alter vs3 acmag = 1
ac dec 5 1k 10meg
write char_gyrator_n3.raw i(v1p) i(v1n) i(vlp) i(vln) i(v3p) i(v3n)
alter vs3 acmag = 0
dc vs1 -0.2 0.2 0.004
write char_gyrator_dc1.raw v(s1) i(v1p) i(v1n) i(vlp) i(vln)
dc vs3 -0.2 0.2 0.004
write char_gyrator_dc3.raw v(s3) i(v3p) i(v3n) i(vlp) i(vln)
noise v(n1d) vs1 dec 10 10k 1meg
setplot previous
write char_gyrator_noise_1.raw onoise_spectrum
noise v(nld) vs1 dec 10 10k 1meg
setplot previous
write char_gyrator_noise_l.raw onoise_spectrum
noise v(n3d) vs1 dec 10 10k 1meg
setplot previous
write char_gyrator_noise_3.raw onoise_spectrum
noise v(n1ld) vs1 dec 10 10k 1meg
setplot previous
write char_gyrator_noise_1l.raw onoise_spectrum
noise v(n3ld) vs1 dec 10 10k 1meg
setplot previous
write char_gyrator_noise_3l.raw onoise_spectrum

* test mode
alter vtest dc = $&high
alter vs1 acmag = 1
ac dec 5 1k 10meg
write char_gyrator_test_n1.raw i(v1p) i(v1n) i(vlp) i(vln) i(v3p) i(v3n)
alter vs1 acmag = 0
alter vsl acmag = 1
ac dec 5 1k 10meg
write char_gyrator_test_nl.raw i(v1p) i(v1n) i(vlp) i(vln) i(v3p) i(v3n)
alter vsl acmag = 0
alter vs3 acmag = 1
ac dec 5 1k 10meg
write char_gyrator_test_n3.raw i(v1p) i(v1n) i(vlp) i(vln) i(v3p) i(v3n)
.endc
.end
