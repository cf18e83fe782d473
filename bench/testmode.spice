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

* counter under d_cosim: tester clock from a 50 ohm source with 2 ns
* edges into a 20 fF pin, osc straight from the slicer. A kit buffer on the
* clock cut the time step to picoseconds at every edge and took the run past
* its 30 minutes, and the clock's PWL (vclk, written by the bench) runs only
* around the window because every edge costs simulation time.
.include counter_clock.spice
rclk   clks  clkb 50
cclk   clkb  0  20f
vrstn  rstn  0  pwl(0 0 1u 0 1.002u {vdd})
vstart start 0  pwl(0 0 {counter_start} 0 {counter_start + 2n} {vdd}
+                 {counter_start + clock_period} {vdd} {counter_start + clock_period + 2n} 0)

* the sources set the real edges, so the bridges add only 1 ps
atobit [clkb rstn start osc] [dclk drstn dstart dosc] tobit
.model tobit adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acount [dclk drstn dstart dosc]
+      [ddone dpass dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] counter
.model counter d_cosim simulation="ivlng" sim_args=["counter_cosim.vvp"] delay=1p
aback  [ddone dpass dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+      [done pass c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.csparam record={record}

.control
tran 10n $&record 0 10n
write testmode.raw v(x1.n3p) v(x1.n3n) v(x1.n1p) v(x1.n1n) v(osc) v(test) v(done) v(pass) v(c15) v(c14) v(c13) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
