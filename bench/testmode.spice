* tatune testmode: oscillation after a 10 mV differential input step

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
x1     ip in voutp voutn vtune test osc vcm vdd 0 tatune

* test asserted at 0.5 us with a 2 ns edge, step held from 2 us on
vtest  test  0  pwl(0 0 0.5u 0 0.502u {vdd})
vsig   sig   0  pwl(0 0 2u 0 2.01u 10m)
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p
closc  osc   0  20f

.control
tran 10n 122u 0 10n
write testmode.raw v(x1.n3p) v(x1.n3n) v(osc)
.endc
.end
