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
+    n1p n1n nlp nln n1p n1n nlp nln outp outn ntail ntaildrive
+    filter_body

* ----------------------------------------------------------
* loop probe
* ----------------------------------------------------------
* The loop is broken where the amplifier output meets the tail line. That one
* net carries every path of the loop, both replica inputs included. The probe
* is a short until its AC magnitude is set.
vtail ntail ntaildrive dc 0 ac 0
itail 0     ntail      dc 0 ac 0

.save v(ntail) v(ntaildrive) i(vtail)

.control
* two grids, each table holds Tv and Ti
foreach grid 40 43
  alter @vtail[acmag] = 1
  ac dec $grid 1 10g
  let tv = -v(ntaildrive) / v(ntail)
  set voltage = $curplot
  alter @vtail[acmag] = 0
  alter @itail[acmag] = 1
  ac dec $grid 1 10g
  let ti = i(vtail) / (1 - i(vtail))
  let tv = {$voltage}.tv
  wrdata loop_master_{$grid}.txt tv ti
  alter @itail[acmag] = 0
end
.endc
.end
