supply: supply current running at code 31, then powered down
.include ../ip/filter.spice
.include rig.spice

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* code 31; power-down asserted at 5 us
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
vpd    pd    0 pulse(0 {vdd} 5u 1n 1n 1 2)

* quiet source at vcm
vsourcep sourcep vcm 0
vsourcen sourcen vcm 0

xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd filter

.save i(vsupply)

.control
tran 5n 40u 0 20n
let supply = -i(vsupply)
meas tran running avg supply from=3u to=5u
meas tran resting avg supply from=35u to=40u
let idd_ma = running * 1e3
let ipd_ua = resting * 1e6
echo "idd_ma = $&idd_ma"
echo "ipd_ua = $&ipd_ua"
.endc
.end
