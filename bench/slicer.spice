* tatune slicer: static trip levels from a slow triangle on its input pair

vdd    vdd   0  {vdd}
vtest  test  0  {vdd}
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

* n3p and n1p about the node common mode that the CMFB holds (vcm);
* 3 mV/us from -30 mV, two trips each way; a slicer delay of 100 ns
* adds 0.3 mV to the band
vsig   sig   0  pwl(0 -30m 20u 30m 40u -30m 60u 30m 80u -30m)
einp   inp   0  vol='v(vcm) + v(sig)/2'
einn   inn   0  vol='v(vcm) - v(sig)/2'

xslc   inp inn osc test vbn vbp vdd 0 slicer

.control
tran 10n 80u
write slicer.raw v(sig) v(osc)
.endc
.end
