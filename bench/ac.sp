ac: cutoff, stopband and node swings at code 31
.include ../ip/filter.spice
.include rig.spice
.param cload=1p

* next stage
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* code 31, running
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
* output common mode against vcm at the operating point
op
let cm_offset_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo "cm_offset_mv = $&cm_offset_mv"

ac dec 100 10k 300meg
let out = v(outp) - v(outn)
meas ac gain_db find vdb(out) at=100k
let threshold = gain_db - 3
meas ac fc when vdb(out)=threshold fall=1
meas ac peak max vdb(out) from=50e6 to=200e6
let fc_mhz = fc / 1e6
let stop_db = gain_db - peak

* node swings against the input
let node1 = mag(v(xdut.n1p) - v(xdut.n1n))
let nodel = mag(v(xdut.nlp) - v(xdut.nln))
let node3 = mag(out)
meas ac swing1 max node1
meas ac swingl max nodel
meas ac swing3 max node3

wrdata response.txt vdb(out)

echo "gain_db = $&gain_db"
echo "fc_mhz = $&fc_mhz"
echo "stop_db = $&stop_db"
echo "swing_node1 = $&swing1"
echo "swing_nodel = $&swingl"
echo "swing_node3 = $&swing3"
.endc
.end
