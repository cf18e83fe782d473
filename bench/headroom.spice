* tatune headroom: follower drain-source margins at the operating point

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

ep     dp    0  vol='v(vcm)'
en     dn    0  vol='v(vcm)'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

* probes of every follower, written by the bench
.include headroom_probes.spice
.end
