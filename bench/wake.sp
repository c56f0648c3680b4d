wake: settling after power-down release and after a code 0 to 31 step
.include ../ip/filter.spice
.include rig.spice

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* power-down released at 1 us, code 31
vpd    pd    0 pulse({vdd} 0 1u 1n 1n 1 2)
vcode4 code4 0 pulse({vdd} {vdd} 1u 1n 1n 1 2)
vcode3 code3 0 pulse({vdd} {vdd} 1u 1n 1n 1 2)
vcode2 code2 0 pulse({vdd} {vdd} 1u 1n 1n 1 2)
vcode1 code1 0 pulse({vdd} {vdd} 1u 1n 1n 1 2)
vcode0 code0 0 pulse({vdd} {vdd} 1u 1n 1n 1 2)

* quiet source at vcm
vsourcep sourcep vcm 0
vsourcen sourcen vcm 0

* the filter with its loops closed and the tail line brought out
xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd
+    n1p n1n nlp nln n1p n1n nlp nln outp outn feedback reference feedback reference ntail
+    filter_body

* master current: a copy of the replica tail on the tail line
vsense sense 0 0.4
xsense sense ntail 0 0 sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.save v(outp) v(outn) i(vsense) v(vsupply)

.control
tran 2n 10u 0 2n
let master = -i(vsense)
let common = (v(outp) + v(outn)) / 2
wrdata wake.txt master common

* code 0 to code 31 at 1 us, power-down input low
let supply = v(vsupply)[0]
set high = "$&supply"
alter @vpd[pulse] = [ 0 0 1u 1n 1n 1 2 ]
alter @vcode4[pulse] = [ 0 $high 1u 1n 1n 1 2 ]
alter @vcode3[pulse] = [ 0 $high 1u 1n 1n 1 2 ]
alter @vcode2[pulse] = [ 0 $high 1u 1n 1n 1 2 ]
alter @vcode1[pulse] = [ 0 $high 1u 1n 1n 1 2 ]
alter @vcode0[pulse] = [ 0 $high 1u 1n 1n 1 2 ]
tran 2n 10u 0 2n
let master = -i(vsense)
let common = (v(outp) + v(outn)) / 2
wrdata code.txt master common
.endc
.end
