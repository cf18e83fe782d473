* tatune loops_ladder: follower loops of the ladder's cells, broken in place

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* test pin from a kit inverter, high in test mode
vtestn testn 0  {vdd * (1 - testmode)}
xdrv   test  testn vdd 0 sg13g2_inv_1

* input at vcm, 1 kOhm a side
ep     dp    0  vol='v(vcm)'
en     dn    0  vol='v(vcm)'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p
closc  osc   0  20f

* analysis and saved vectors, written by the bench
.include loops_ladder_control.spice
.end
