* tatune cmdip: recovery after the input common mode falls to 0 V

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* the driving stage's common mode falls to 0 V from 5 us to 6 us
vdip   dip   0  pwl(0 1 5u 1 5.05u 0 6u 0 6.05u 1)
ep     dp    0  vol='v(vcm)*v(dip)'
en     dn    0  vol='v(vcm)*v(dip)'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

.control
tran 10n 30u 0 10n
write cmdip.raw v(vcm) v(x1.n1p) v(x1.n1n) v(x1.xlad.nlp) v(x1.xlad.nln) v(x1.n3p) v(x1.n3n)
.endc
.end
