* tatune power: supply current in normal mode, from a transient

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
tran 10n 10u 0 10n
meas tran supply_current avg i(vdd) from=5u to=10u
let supply = -supply_current
echo "supply_current = $&supply"
.endc
.end
