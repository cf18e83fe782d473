* tatune resnoise: thermal noise of the kit's poly resistors against 4kT/R

* each resistor alone, fed 1 uA: rppd at the bias core's size, rhigh at
* the size of the first bias cell's vcm shift
irppd   0      rppd    dc 1u ac 1
xrppd   rppd   0  0    rppd w=1u l=69u
irhigh  0      rhigh   dc 1u ac 1
xrhigh  rhigh  0  0    rhigh w=0.5u l=6u

* circuit temperature in kelvin
btemp   kelvin 0       v=temper+273.15
rtemp   kelvin 0       1meg

* 1 MHz lies well above either resistor's 1/f corner at 1 uA
.control
op
let r_rppd = v(rppd) / 1u
let r_rhigh = v(rhigh) / 1u
let rppd_thermal = 4 * 1.380649e-23 * v(kelvin) * r_rppd
let rhigh_thermal = 4 * 1.380649e-23 * v(kelvin) * r_rhigh
echo "rppd_ohm = $&r_rppd"
echo "rhigh_ohm = $&r_rhigh"

noise v(rppd) irppd lin 1 1meg 1meg
let rppd_ratio = onoise_spectrum^2 / op1.rppd_thermal
echo "rppd_noise_ratio = $&rppd_ratio"

noise v(rhigh) irhigh lin 1 1meg 1meg
let rhigh_ratio = onoise_spectrum^2 / op1.rhigh_thermal
echo "rhigh_noise_ratio = $&rhigh_ratio"
.endc
.end
