* tatune function: 200 kHz and 3 MHz tones through the whole IP

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* 40 mVpp of each tone, differential
vpass  sa    0  dc 0 sin(0 0.02 200k 0 0 0)
vstop  sig   sa dc 0 sin(0 0.02 3meg 0 0 0)
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

.control
tran 5n 25u 0 5n
write function.raw v(dp) v(dn) v(voutp) v(voutn)
.endc
.end
