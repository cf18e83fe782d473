* tatune testmode: oscillation after a held differential input step

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* test pin from a kit inverter, asserted at 0.5 us
vtestn testn 0  pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xdrv   test  testn vdd 0 sg13g2_inv_1

* differential input step, held from 2 us
vsig   sig   0  pwl(0 0 2u 0 2.01u {step})
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p
closc  osc   0  20f

* test counter, copied into the run folder by the bench, or a comment
* where a run leaves it out
.include testmode_counter.spice

.save v(x1.n3p) v(x1.n3n) v(x1.n1p) v(x1.n1n) v(osc) v(test)
.csparam record={record}

.control
tran 10n $&record 0 10n
write testmode.raw
.endc
.end
