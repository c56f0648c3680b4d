thd_2meg: 2 MHz, 400 mVpp differential tone through the filter at code 31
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

* 200 mV peak differential around vcm
vsourcep sourcep vcm dc 0 sin(0 0.1 2meg)
vsourcen sourcen vcm dc 0 sin(0 -0.1 2meg)

xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd filter

.save v(outp) v(outn)

.control
tran 0.5n 6u 0 0.5n
let out = v(outp) - v(outn)
wrdata thd.txt out
.endc
.end
