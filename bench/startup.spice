* tatune startup: supply ramp with every node starting at 0 V

vdd    vdd   0  pwl(0 0 1u 0 3u {vdd})
vtune  vtune 0  pwl(0 0 1u 0 3u {vtune})
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

ep     dp    0  vol='v(vcm)'
en     dn    0  vol='v(vcm)'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

.control
tran 10n 30u 0 10n uic
write startup.raw v(vdd) v(vcm) v(x1.n1p) v(x1.n1n) v(x1.xlad.nlp) v(x1.xlad.nln) v(x1.n3p) v(x1.n3n) v(voutp) v(voutn) v(x1.vbp) v(x1.vbn)
.endc
.end
