master: gm-adjust loop gain, loaded by every slave tail
.include ../ip/filter.spice
.include rig.spice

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

* quiet source at vcm
vsourcep sourcep vcm 0
vsourcen sourcen vcm 0

xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd
+    n1p n1n nlp nln n1p n1n nlp nln outp outn fbreplica refreplica fbamplifier refamplifier ntail
+    filter_body

* both amplifier inputs broken, because the reference side moves with the tail too;
* the test signal drives the feedback input, the reference input is held at AC ground
lbreakfb  fbreplica  fbamplifier  1k
lbreakref refreplica refamplifier 1k
cinject   fbamplifier inject 1
cground   refamplifier 0 1
vinject   inject 0 dc 0 ac 1

.save v(fbreplica) v(refreplica) v(inject)

.control
ac dec 40 1 10g
let loop = -(v(fbreplica) - v(refreplica)) / v(inject)
wrdata loop_master.txt loop
.endc
.end
