tune: cutoff over codes 31, 1, 2, 4, 8 and 16
.include ../ip/filter.spice
.include rig.spice

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* code lines, set per run below
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
vpd    pd    0 0

* differential source around vcm
vsourcep sourcep vcm dc 0 ac 0.5
vsourcen sourcen vcm dc 0 ac 0.5 180

xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd filter

.control
* operating points by a short transient where Newton alone fails
optran 1 1 1 5n 10u 0
op
let supply = v(vsupply)
set high = "$&supply"
foreach code 31 1 2 4 8 16
  let word = $code
  let level4 = floor(word / 16) * $high
  let level3 = (floor(word / 8) - 2 * floor(word / 16)) * $high
  let level2 = (floor(word / 4) - 2 * floor(word / 8)) * $high
  let level1 = (floor(word / 2) - 2 * floor(word / 4)) * $high
  let level0 = (word - 2 * floor(word / 2)) * $high
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  ac dec 50 10k 300meg
  let out = v(outp) - v(outn)
  let reference = 0
  meas ac reference find vdb(out) at=10k
  let threshold = reference - 3
  let fcnow = 0
  meas ac fcnow when vdb(out)=threshold fall=1
  set fc$code = "$&fcnow"
  echo "fc_code$code = $&fcnow"
end

* cutoff over code, against its value at code 31
let fc_ratio = $fc31 / $fc1
let step = $fc31 / 31
compose spread values abs($fc1/step - 1) abs($fc2/(2*step) - 1) abs($fc4/(4*step) - 1) abs($fc8/(8*step) - 1) abs($fc16/(16*step) - 1)
let code_error_pct = 100 * vecmax(spread)
echo "fc_ratio = $&fc_ratio"
echo "code_error_pct = $&code_error_pct"
.endc
.end
