cmfb: common-mode loop gain at node1, nodeL and node3, every OTA on the node broken at once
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
+    n1p n1n nlp nln s1p s1n slp sln s3p s3n feedback reference feedback reference ntail
+    filter_body

* sense breaks: closed at DC through L, common-mode test signal through C.
* Each run opens one node's pair and closes the others.
lbreak1p n1p  s1p 1n
lbreak1n n1n  s1n 1n
lbreaklp nlp  slp 1n
lbreakln nln  sln 1n
lbreak3p outp s3p 1n
lbreak3n outn s3n 1n
cinject1p s1p inject 1a
cinject1n s1n inject 1a
cinjectlp slp inject 1a
cinjectln sln inject 1a
cinject3p s3p inject 1a
cinject3n s3n inject 1a
vinject inject 0 dc 0 ac 1

.save v(n1p) v(n1n) v(nlp) v(nln) v(outp) v(outn) v(inject)

.control
* node1
alter lbreak1p = 1k
alter lbreak1n = 1k
alter cinject1p = 1
alter cinject1n = 1
ac dec 40 1k 10g
let loop = -(v(n1p) + v(n1n)) / 2 / v(inject)
wrdata loop_node1.txt loop
alter lbreak1p = 1n
alter lbreak1n = 1n
alter cinject1p = 1a
alter cinject1n = 1a

* nodeL
alter lbreaklp = 1k
alter lbreakln = 1k
alter cinjectlp = 1
alter cinjectln = 1
ac dec 40 1k 10g
let loop = -(v(nlp) + v(nln)) / 2 / v(inject)
wrdata loop_nodel.txt loop
alter lbreaklp = 1n
alter lbreakln = 1n
alter cinjectlp = 1a
alter cinjectln = 1a

* node3, the output
alter lbreak3p = 1k
alter lbreak3n = 1k
alter cinject3p = 1
alter cinject3n = 1
ac dec 40 1k 10g
let loop = -(v(outp) + v(outn)) / 2 / v(inject)
wrdata loop_node3.txt loop
.endc
.end
