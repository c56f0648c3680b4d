wake: settling after power-down release and after a step from code 0
.include ../ip/filter.spice
.include rig.spice

* code after release, 31 unless a row sets it
.param code=31
.param word={code}
.param bit4={floor(word/16)}
.param bit3={floor(word/8)-2*floor(word/16)}
.param bit2={floor(word/4)-2*floor(word/8)}
.param bit1={floor(word/2)-2*floor(word/4)}
.param bit0={word-2*floor(word/2)}

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* power-down released at 1 us, code lines steady
vpd    pd    0 pulse({vdd} 0 1u 1n 1n 1 2)
vcode4 code4 0 pulse({vdd*bit4} {vdd*bit4} 1u 1n 1n 1 2)
vcode3 code3 0 pulse({vdd*bit3} {vdd*bit3} 1u 1n 1n 1 2)
vcode2 code2 0 pulse({vdd*bit2} {vdd*bit2} 1u 1n 1n 1 2)
vcode1 code1 0 pulse({vdd*bit1} {vdd*bit1} 1u 1n 1n 1 2)
vcode0 code0 0 pulse({vdd*bit0} {vdd*bit0} 1u 1n 1n 1 2)

* quiet source at vcm
vsourcep sourcep vcm 0
vsourcen sourcen vcm 0

* the filter with its loops closed and the tail line brought out
xdut vdd 0 inp inn outp outn vcm code4 code3 code2 code1 code0 pd
+    n1p n1n nlp nln n1p n1n nlp nln outp outn ntail ntail
+    filter_body

* master current: a copy of the replica tail on the tail line
vsense sense 0 0.4
xsense sense ntail 0 0 sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

.save v(outp) v(outn) i(vsense) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 2n 10u 0 2n
let master = -i(vsense)
let common = (v(outp) + v(outn)) / 2
wrdata wake.txt master common

* step from code 0 at 1 us, power-down input low
let level4 = v(code4)[0]
let level3 = v(code3)[0]
let level2 = v(code2)[0]
let level1 = v(code1)[0]
let level0 = v(code0)[0]
set high4 = "$&level4"
set high3 = "$&level3"
set high2 = "$&level2"
set high1 = "$&level1"
set high0 = "$&level0"
* start the second run from a fresh operating point, not from the end of the
* first run, whose fully-on state is a poor first guess for code 0
reset
alter @vpd[pulse] = [ 0 0 1u 1n 1n 1 2 ]
alter @vcode4[pulse] = [ 0 $high4 1u 1n 1n 1 2 ]
alter @vcode3[pulse] = [ 0 $high3 1u 1n 1n 1 2 ]
alter @vcode2[pulse] = [ 0 $high2 1u 1n 1n 1 2 ]
alter @vcode1[pulse] = [ 0 $high1 1u 1n 1n 1 2 ]
alter @vcode0[pulse] = [ 0 $high0 1u 1n 1n 1 2 ]
tran 2n 10u 0 2n
let master = -i(vsense)
let common = (v(outp) + v(outn)) / 2
wrdata code.txt master common
.endc
.end
