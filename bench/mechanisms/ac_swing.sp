ac_swing: ladder node swings against the input at the tones of the study, code 31
.include ../../ip/filter.spice
.include ../rig.spice

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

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
ac dec 100 10k 30meg
let input = mag(v(inp) - v(inn))
let node1 = mag(v(xdut.n1p) - v(xdut.n1n)) / input
let nodel = mag(v(xdut.nlp) - v(xdut.nln)) / input
let node3 = mag(v(outp) - v(outn)) / input

* node swings at each tone, and the worst over the sweep
foreach tone 100k 300k 1meg 2meg 3meg
  meas ac n1_$tone find node1 at=$tone
  meas ac nl_$tone find nodel at=$tone
  meas ac n3_$tone find node3 at=$tone
end
meas ac worst1 max node1
meas ac worstl max nodel
.endc
.end
