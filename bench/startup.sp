startup: master current and output common mode after a 100 us supply ramp from 0 V
.include ../ip/filter.spice

* code, 31 unless a row sets it
.param code=31
.param word={code}
.param bit4={floor(word/16)}
.param bit3={floor(word/8)-2*floor(word/16)}
.param bit2={floor(word/4)-2*floor(word/8)}
.param bit1={floor(word/2)-2*floor(word/4)}
.param bit0={word-2*floor(word/2)}

* supply ramp, 1 ohm in series; the set code inputs follow it
vsupply vsupply 0 pwl(0 0 100u {vdd})
rsupply vsupply vdd 1
vcode4 code4 0 pwl(0 0 100u {vdd*bit4})
vcode3 code3 0 pwl(0 0 100u {vdd*bit3})
vcode2 code2 0 pwl(0 0 100u {vdd*bit2})
vcode1 code1 0 pwl(0 0 100u {vdd*bit1})
vcode0 code0 0 pwl(0 0 100u {vdd*bit0})
vpd    pd 0 0

* source legs at vcm
rsourcep vcm inp 500
rsourcen vcm inn 500

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd
+    n1p n1n nlp nln n1p n1n nlp nln outp outn ntail ntail
+    filter_body

* master current: a copy of the replica tail on the tail line
vsense sense 0 0.4
xsense sense ntail 0 0 sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.save i(vsense) v(outp) v(outn) v(vcm)

.control
tran 10n 110u 0 10n
let master = -i(vsense)
meas tran final avg master from=105u to=110u
meas tran least min master from=100u to=110u
meas tran most max master from=100u to=110u
let i_master_ua = final * 1e6
let master_spread_pct = 100 * (most - least) / final
echo "i_master_ua = $&i_master_ua"
echo "master_spread_pct = $&master_spread_pct"

* output common mode against vcm from the end of the ramp
let error = abs((v(outp) + v(outn)) / 2 - v(vcm))
meas tran worst max error from=100u to=110u
let cm_error_mv = worst * 1e3
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
