* tatune offset: differential output offset, inputs at vcm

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

.control
tran 10n 20u 0 10n
meas tran outp avg v(voutp) from=15u to=20u
meas tran outn avg v(voutn) from=15u to=20u
let offset_mv = 1000*(outp - outn)
echo "vout_offset_mv = $&offset_mv"
.endc
.end
