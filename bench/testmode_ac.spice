* tatune testmode_ac: small-signal response in test mode, around the resonance

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* test pin held high by a kit inverter
vtestn testn 0  0
xdrv   test  testn vdd 0 sg13g2_inv_1

vsig   sig   0  dc 0 ac 1
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p
closc  osc   0  20f

.control
ac lin 801 0.6meg 1.4meg
write testmode_ac.raw v(x1.n3p) v(x1.n1p)
.endc
.end
