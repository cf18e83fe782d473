* tatune char_cell: gm_cell (xin) and gm_return (xgl) with their outputs held at vcm

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

* one drive for each port, switched on in turn by alter
vsi    si    0  dc 0 ac 0
vsa    sa    0  dc 0 ac 0
vsb    sb    0  dc 0 ac 0

* common modes of the ladder's nodes, offsets from vcm
ecm1   vcm1  0  vol='v(vcm) + {cm1}'
ecml   vcml  0  vol='v(vcm) + {cml}'
ecm3   vcm3  0  vol='v(vcm) + {cm3}'

* differential inputs, xin's about vcm and xgl's about nl; one ammeter per pin
eip    dip   0  vol='v(vcm) + v(si)/2'
ein    din   0  vol='v(vcm) - v(si)/2'
elp    dlp   0  vol='v(vcml) + v(si)/2'
eln    dln   0  vol='v(vcml) - v(si)/2'
vcip   dip   cip  0
vcin   din   cin  0
vrip   dlp   rip  0
vrin   dln   rin  0

* outputs held at their node's common mode; the ammeters read the current into each output
eap    dap   vcm1 sa 0 0.5
ean    dan   vcm1 sa 0 -0.5
ebp    dbp   vcm1 sb 0 0.5
ebn    dbn   vcm1 sb 0 -0.5
erbp   drbp  vcm3 sb 0 0.5
erbn   drbn  vcm3 sb 0 -0.5
vcap   dap   cap  0
vcan   dan   can  0
vcbp   dbp   cbp  0
vcbn   dbn   cbn  0
vrap   dap   rap  0
vran   dan   ran  0
vrbp   drbp  rbp  0
vrbn   drbn  rbn  0

* CMFB lines of n1 and n3, their amplifiers sensing the held levels
xcm1   vcm1 vcm1 vcm cmfb1 vbn vdd 0 cmfb
xcm3   vcm3 vcm3 vcm cmfb3 vbn vdd 0 cmfb

xcell  cip cin cap can cmfb1 cbp cbn cmfb1 vtune vbp vbpc vbn vbs vdd 0 gm_cell
xret   rip rin rap ran cmfb1 rbp rbn cmfb3 vtune vbp vbpc vbn vbs vdd 0 gm_return

* differential output currents for .noise, 1 V per A
hca1   nca1  0    vcap 0.5
hca    nca   nca1 vcan -0.5
hcb1   ncb1  0    vcbp 0.5
hcb    ncb   ncb1 vcbn -0.5
hcs    ncs   nca  vcbp 0.5
hcs2   ncs2  ncs  vcbn -0.5
hra1   nra1  0    vrap 0.5
hra    nra   nra1 vran -0.5
hrb1   nrb1  0    vrbp 0.5
hrb    nrb   nrb1 vrbn -0.5
hrs    nrs   nra  vrbp 0.5
hrs2   nrs2  nrs  vrbn -0.5

.control
alter vsi acmag = 1
ac dec 5 1k 10meg
write char_cell_in.raw i(vcip) i(vcin) i(vrip) i(vrin) i(vcap) i(vcan) i(vcbp) i(vcbn) i(vrap) i(vran) i(vrbp) i(vrbn)
alter vsi acmag = 0
alter vsa acmag = 1
ac dec 5 1k 10meg
write char_cell_oa.raw i(vcap) i(vcan) i(vcbp) i(vcbn) i(vrap) i(vran) i(vrbp) i(vrbn)
alter vsa acmag = 0
alter vsb acmag = 1
ac dec 5 1k 10meg
write char_cell_ob.raw i(vcap) i(vcan) i(vcbp) i(vcbn) i(vrap) i(vran) i(vrbp) i(vrbn)
dc vsi -0.2 0.2 0.004
write char_cell_dc.raw v(si) i(vcap) i(vcan) i(vcbp) i(vcbn) i(vrap) i(vran) i(vrbp) i(vrbn)
noise v(nca) vsi dec 10 10k 1meg
setplot previous
write char_cell_noise_ca.raw onoise_spectrum
noise v(ncb) vsi dec 10 10k 1meg
setplot previous
write char_cell_noise_cb.raw onoise_spectrum
noise v(ncs2) vsi dec 10 10k 1meg
setplot previous
write char_cell_noise_cs.raw onoise_spectrum
noise v(nra) vsi dec 10 10k 1meg
setplot previous
write char_cell_noise_ra.raw onoise_spectrum
noise v(nrb) vsi dec 10 10k 1meg
setplot previous
write char_cell_noise_rb.raw onoise_spectrum
noise v(nrs2) vsi dec 10 10k 1meg
setplot previous
write char_cell_noise_rs.raw onoise_spectrum
.endc
.end
