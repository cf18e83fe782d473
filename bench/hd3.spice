* tatune hd3: 100 mVpp differential (50 mV peak) at 200 kHz

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

vsig   sig   0  dc 0 sin(0 0.05 200k 0 0 0)
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

.control
tran 10n 40u 0 10n
write hd3.raw v(voutp) v(voutn)
.endc
.end
