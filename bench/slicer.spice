* tatune slicer: trip levels from a slow triangle and from a sine at the test-mode swing

vdd    vdd   0  {vdd}
vtest  test  0  {vdd}
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

* ---------------------------------------------------------------- static trips
* 3 mV/us from -30 mV, two trips each way; a slicer delay of 100 ns adds
* 0.3 mV to the band. The n3 pair sits split/2 above vcm and the n1 pair
* split/2 below, as mismatch can set them, and the offset must not follow.
vsig   sig   0  pwl(0 -30m 20u 30m 40u -30m 60u 30m 80u -30m)
e3p    s3p   0  vol='v(vcm) + split/2 + v(sig)/2'
e3n    s3n   0  vol='v(vcm) + split/2 - v(sig)/2'
e1p    s1p   0  vol='v(vcm) - split/2 - v(sig)/2'
e1n    s1n   0  vol='v(vcm) - split/2 + v(sig)/2'
xslc   s3p s1n s1p s3n osc test vbn vbp vdd 0 slicer
closc  osc   0  20f

* ---------------------------------------------------------------- dynamic trips
* a sine of the settled swing at the oscillation frequency, with v1 = -v3
* as at the ladder's resonance
vtone  tone  0  sin(0 {swing/2} {tone})
et3p   t3p   0  vol='v(vcm) + v(tone)/2'
et3n   t3n   0  vol='v(vcm) - v(tone)/2'
et1p   t1p   0  vol='v(vcm) - v(tone)/2'
et1n   t1n   0  vol='v(vcm) + v(tone)/2'
xsld   t3p t1n t1p t3n osct test vbn vbp vdd 0 slicer
closct osct  0  20f

* The kit's MOS stopped with 'timestep too small' in the bias cell at a
* toggle of the sine's slicer with the default 10 ns step, so the step is
* held at 5 ns.
.control
tran 5n 80u 0 5n
write slicer.raw v(sig) v(osc) v(tone) v(osct)
.endc
.end
