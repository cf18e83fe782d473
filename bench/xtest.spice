* tatune xtest: both halves of the test-mode transconductor against one G

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  {vdd}
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

* the ladder's resonance, v1 = -v3, with the common mode of n3 shifted from n1's
vsig   sig   0  dc 0 ac 1
e3p    d3p   0  vol='v(vcm) + {shift}/2 + v(sig)/2'
e3n    d3n   0  vol='v(vcm) + {shift}/2 - v(sig)/2'
e1p    d1p   0  vol='v(vcm) - {shift}/2 - v(sig)/2'
e1n    d1n   0  vol='v(vcm) - {shift}/2 + v(sig)/2'
r3p    d3p   i3p 1k
r3n    d3n   i3n 1k
r1p    d1p   i1p 1k
r1n    d1n   i1n 1k

* every output held at vcm so that its current can be read
ecm    vcmo  0  vcm 0 1
vgp    gp    vcmo 0
vgn    gn    vcmo 0
vgbp   gbp   vcmo 0
vgbn   gbn   vcmo 0
vopa   opa   vcmo 0
vona   ona   vcmo 0
vopb   opb   vcmo 0
vonb   onb   vcmo 0

* G from one gm_cell, its trimmed share at the nominal CMFB level
xref   i3p i3n gp gn cmfb gbp gbn cmfb vtune vbp vbpc vbn vbs vdd 0 gm_cell
xcm    cmfbs cmfbs vcm cmfb vbn vdd 0 cmfb
ecmfb  cmfbs 0  vcm 0 1

xdut   i3p i3n i1p i1n opa ona opb onb test vtune vbp vbn vbnc vbs vdd 0 gm_test

.control
op
let headroom_m1ap = @n.xdut.xm1ap.nsg13_lv_nmos[vds] - @n.xdut.xm1ap.nsg13_lv_nmos[vdss]
let headroom_m1an = @n.xdut.xm1an.nsg13_lv_nmos[vds] - @n.xdut.xm1an.nsg13_lv_nmos[vdss]
let headroom_m1bp = @n.xdut.xm1bp.nsg13_lv_nmos[vds] - @n.xdut.xm1bp.nsg13_lv_nmos[vdss]
let headroom_m1bn = @n.xdut.xm1bn.nsg13_lv_nmos[vds] - @n.xdut.xm1bn.nsg13_lv_nmos[vdss]
let headroom_m2ap = @n.xdut.xm2ap.nsg13_lv_nmos[vds] - @n.xdut.xm2ap.nsg13_lv_nmos[vdss]
let headroom_m2an = @n.xdut.xm2an.nsg13_lv_nmos[vds] - @n.xdut.xm2an.nsg13_lv_nmos[vdss]
let headroom_m2bp = @n.xdut.xm2bp.nsg13_lv_nmos[vds] - @n.xdut.xm2bp.nsg13_lv_nmos[vdss]
let headroom_m2bn = @n.xdut.xm2bn.nsg13_lv_nmos[vds] - @n.xdut.xm2bn.nsg13_lv_nmos[vdss]
print headroom_m1ap headroom_m1an headroom_m1bp headroom_m1bn
print headroom_m2ap headroom_m2an headroom_m2bp headroom_m2bn
ac dec 20 1k 10meg
write xtest_ac.raw i(vgp) i(vgn) i(vopa) i(vona) i(vopb) i(vonb)
dc vsig -0.3 0.3 0.002
write xtest_dc.raw v(sig) i(vopa) i(vona) i(vopb) i(vonb)
.endc
.end
