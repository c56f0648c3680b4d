startup: master current after a 100 us supply ramp from 0 V
.include ../ip/filter.spice

* supply ramp, 1 ohm in series; code inputs follow it
vsupply vsupply 0 pwl(0 0 100u {vdd})
rsupply vsupply vdd 1
rcode4 vsupply code4 1k
rcode3 vsupply code3 1k
rcode2 vsupply code2 1k
rcode1 vsupply code1 1k
rcode0 vsupply code0 1k
vpd    pd 0 0

* source legs at vcm
rsourcep vcm inp 500
rsourcen vcm inn 500

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd
+    n1p n1n nlp nln n1p n1n nlp nln outp outn feedback reference feedback reference ntail
+    filter_body

* master current: a copy of the replica tail on the tail line
vsense sense 0 0.4
xsense sense ntail 0 0 sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.save i(vsense) v(outp) v(outn)

.control
tran 10n 110u 0 10n
let master = -i(vsense)
meas tran final avg master from=105u to=110u
let i_master_ua = final * 1e6
echo "i_master_ua = $&i_master_ua"
.endc
.end
