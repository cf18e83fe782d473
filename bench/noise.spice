* tatune noise: input-referred differential noise, 10 kHz to 1 MHz

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* driving stage, noiseless so that only the filter is counted
vsig   sig   0  dc 0 ac 1
ep     dp    0  vol='v(vcm) + v(sig)/2'
en     dn    0  vol='v(vcm) - v(sig)/2'
rsp    dp    ip 1k noisy=0
rsn    dn    in 1k noisy=0

cloadp voutp 0  2p
cloadn voutn 0  2p

.control
noise v(voutp,voutn) vsig dec 20 10k 1meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
setplot noise2
let vin_rms = inoise_total
echo "vin_rms = $&vin_rms"
.endc
.end
