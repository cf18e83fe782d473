* tatune incm: differential response with the input common mode moved from vcm

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* driving stage: 1 kOhm a side around vcm + incm
vsig   sig   0  dc 0 ac 1
ep     dp    0  vol='v(vcm) + incm + v(sig)/2'
en     dn    0  vol='v(vcm) + incm - v(sig)/2'
rsp    dp    ip 1k
rsn    dn    in 1k

* next stage
cloadp voutp 0  2p
cloadn voutn 0  2p

.control
op
let vcm_v = v(vcm)
let xin_source_v = (v(x1.xlad.xin.sp) + v(x1.xlad.xin.sn)) / 2
let n1_cm_v = (v(x1.n1p) + v(x1.n1n)) / 2
let n3_cm_v = (v(x1.n3p) + v(x1.n3n)) / 2
print vcm_v xin_source_v n1_cm_v n3_cm_v
ac dec 40 1k 30meg
write incm.raw v(voutp) v(voutn)
.endc
.end
