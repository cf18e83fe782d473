* tatune loops: local loops of the transconductor and the buffer

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

* input at vcm with a differential ac drive
vsig   sig   0  dc 0 ac {drive}
ep     ip    0  vol='v(vcm) + v(sig)/2'
en     in    0  vol='v(vcm) - v(sig)/2'

* outputs held at vcm so that their currents can be read
voap   oap   vcmo 0
voan   oan   vcmo 0
vobp   obp   vcmo 0
vobn   obn   vcmo 0
ecm    vcmo  0  vcm 0 1
xdut   ip in oap oan cmfb obp obn cmfb vtune vbp vbpc vbn vbs vdd 0 gm_cell_probe
xcm    cmfbs cmfbs vcm cmfb vbn vdd 0 cmfb
ecmfb  cmfbs 0  vcm 0 1

* output buffer with its p-side loop broken, loaded as in the IP
xbuf   ip in bop bon vbn vbp vdd 0 buffer_probe
cbp    bop   0  2p
cbn    bon   0  2p

.control
ac dec 20 1k 1g
write loops.raw all
.endc
.end
