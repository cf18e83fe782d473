* tatune swing: 100 mVpp differential (50 mV peak) at 900 kHz for the mirror margins

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

vsig   sig   0  dc 0 sin(0 {swing_peak} {swing_hz} 0 0 0)
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

* saves, record and step of every checked device, written by the bench
.include swing_probes.spice
.end
