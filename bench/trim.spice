* tatune replica section: -3 dB frequency at one tuning voltage

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned replica_ac=1

ep     dp    0  vol='v(vcm)'
en     dn    0  vol='v(vcm)'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

.control
ac dec 20 100 100meg
write trim.raw v(x1.rop) v(x1.ron)
.endc
.end
