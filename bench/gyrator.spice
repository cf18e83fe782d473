* tatune gyrator: inductance and Q of the drawn gyrator at 1 MHz

* The gyrator block with the bias cell that feeds it in the filter. The
* common modes of n1 and n3 are held by ideal CMFB loops, and an ideal
* 40 uS return transconductor stands for the ladder's xgl. A test
* current drives n1 and n3 is held at AC ground; the inductor's branch
* current is the return's current into n1, so the xg1 termination across
* n1 stays outside it. vtune is set for a forward G of 40 uS from n1 into
* nl, measured with nl held at AC ground.

vdd    vdd   0  {vdd}
vtune  vtune 0  dc 0.85
vtest  test  0  0
xbias  vbp vbpc vbn vbnc vbs vcm vdd 0 bias

xgy    n1p n1n n3p n3n nlp nln cmfb1 cmfb3 test vtune vcm vbp vbpc vbn vbs vdd 0 gyrator

* CMFB of n1 and n3: a higher line takes current off the node
bcm1   cmfb1 0  v={vdd} - 0.5 + 20 * ((v(n1p) + v(n1n)) / 2 - v(vcm))
bcm3   cmfb3 0  v={vdd} - 0.5 + 20 * ((v(n3p) + v(n3n)) / 2 - v(vcm))

* return transconductor, -G into n1 per volt of nl
gretp  rn1p  0     nlp nln 40u
gretn  0     rn1n  nlp nln 40u
vsp    rn1p  n1p   0
vsn    rn1n  n1n   0

* test current, AC ground at n3, and nl held while vtune is set
idp    0     n1p   dc 0 ac 0.5u
idn    n1n   0     dc 0 ac 0.5u
c3p    n3p   0     1
c3n    n3n   0     1
vslp   nlp   nlph  0
vsln   nln   nlnh  0
clp    nlph  0     1
cln    nlnh  0     1

.control
* ---------------------------------------------------------------- tune
* Bisection on vtune from 0.55 V to vdd - 0.05 V until the forward G is
* within 0.1% of 40 uS; both ends must bracket it.
let top = @vdd[dc] - 0.05
set lo = 0.55
set hi = "$&top"
set tuned = 0
alter vtune dc = $lo
ac lin 1 1meg 1meg
let g_us = real((i(vslp) - i(vsln)) / 2 / (v(n1p) - v(n1n))) * 1e6
set g_lo = "$&g_us"
alter vtune dc = $hi
ac lin 1 1meg 1meg
let g_us = real((i(vslp) - i(vsln)) / 2 / (v(n1p) - v(n1n))) * 1e6
set g_hi = "$&g_us"
let below = $g_lo lt 40
let above = $g_hi gt 40
if below and above
  repeat 30
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter vtune dc = $mid
    ac lin 1 1meg 1meg
    let g_us = real((i(vslp) - i(vsln)) / 2 / (v(n1p) - v(n1n))) * 1e6
    if abs(g_us / 40 - 1) le 1e-3
      set tuned = 1
      break
    end
    if g_us lt 40
      set lo = $mid
    else
      set hi = $mid
    end
  end
end

* ---------------------------------------------------------------- inductor at 1 MHz
if $tuned
  echo "vtune_v = $mid"
  echo "forward_g_us = $&g_us"
  alter clp = 1e-18
  alter cln = 1e-18
  ac lin 1 1meg 1meg
  let vd = v(n1p) - v(n1n)
  let branch = -(i(vsp) - i(vsn)) / 2
  let z = vd / branch
  let l_mh = imag(z) / (2 * pi * 1e6) * 1e3
  let q = imag(z) / real(z)
  let q_abs = abs(q)
  let ideal_mh = 7.5e-12 / (40e-6 * 40e-6) * 1e3
  echo "l_mh = $&l_mh"
  echo "q = $&q"
  echo "q_abs = $&q_abs"
  echo "ideal_l_mh = $&ideal_mh"
else
  echo "gyrator: the forward G does not reach 40 uS in 0.55 V to vdd - 0.05 V"
end
.endc
.end
