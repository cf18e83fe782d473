* tatune ac: differential response of the whole filter

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* driving stage: 1 kOhm a side around the filter's vcm
vsig   sig   0  dc 0 ac 1
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    ip 1k
rsn    dn    in 1k

* next stage
cloadp voutp 0  2p
cloadn voutn 0  2p

.control
ac dec 40 1k 30meg
write ac.raw v(voutp) v(voutn)
.endc
.end
