* tatune char_op: common mode of n1, nl and n3 against vcm at the operating point

vdd    vdd   0  {vdd}
vtune  vtune 0  {vtune}
vtest  test  0  0
x1     ip in voutp voutn vtune test osc vcm vdd 0 tuned

* driving stage at vcm, 1 kOhm a side
ep     dp    0  vol='v(vcm)'
en     dn    0  vol='v(vcm)'
rsp    dp    ip 1k
rsn    dn    in 1k

cloadp voutp 0  2p
cloadn voutn 0  2p

.control
op
let cm1 = (v(x1.n1p) + v(x1.n1n)) / 2 - v(vcm)
let cml = (v(x1.xlad.nlp) + v(x1.xlad.nln)) / 2 - v(vcm)
let cm3 = (v(x1.n3p) + v(x1.n3n)) / 2 - v(vcm)
let vcm = v(vcm)
echo "cm1 = $&cm1"
echo "cml = $&cml"
echo "cm3 = $&cm3"
echo "vcm = $&vcm"
.endc
.end
