thd_amplitude: 1 MHz tone through the filter at code 31, amplitude per leg as a parameter
.include ../../ip/filter.spice
.include ../rig.spice
.param amplitude=0.1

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

* peak differential twice the amplitude, around vcm
vsourcep sourcep vcm dc 0 sin(0 {amplitude} 1meg)
vsourcen sourcen vcm dc 0 sin(0 {-amplitude} 1meg)

xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd filter

.save v(outp) v(outn)

.control
tran 1n 6u 0 1n
let out = v(outp) - v(outn)
wrdata thd.txt out
.endc
.end
