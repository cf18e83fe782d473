* tatune replica section: -3 dB frequency at one tuning voltage

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}

* source from the replica's own vcm, 1 kOhm a side
vsig   sig   0  dc 0 ac 1
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    rp 1k
rsn    dn    rn 1k
xrep   rp rn rop ron vtune vcm vdd 0 replica

.control
ac dec 20 100 100meg
write trim.raw v(rop) v(ron)
.endc
.end
