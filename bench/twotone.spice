* tatune twotone: 900 kHz and 950 kHz, 50 mVpp differential (25 mV peak) each

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

vlow   low   0  dc 0 sin(0 0.025 900k 0 0 0)
vhigh  high  0  dc 0 sin(0 0.025 950k 0 0 0)
ep     dp    0  vol='v(vcm) + (v(low) + v(high))/2'
en     dn    0  vol='v(vcm) - (v(low) + v(high))/2'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

* The tones and products sit on a 50 kHz grid, so the window is one 20 us
* period of it. It starts at 10 us, twice the time after which the products
* move by less than 0.01 dB. A 10 ns step gives 100 points a period of the
* 1 MHz product, as in the hd3 bench.
.control
save voutp voutn
tran 10n 30u 0 10n
write twotone.raw v(voutp) v(voutn)
.endc
.end
