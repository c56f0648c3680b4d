unit_stage_20k: output-current THD of a unit built on an undrawn stage, 20 kHz, code 31
.include ../../ip/core.spice
.include ../../ip/ota_out.spice
.include ../../ip/gm_amp.spice
.include ../../ip/bias.spice
.include ../../ip/code_drv.spice
.include ../rig.spice
.param amplitude=0.14
.param gtrim=0 cextra=0 ccextra=0

* code 31, running
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
vpd    pd    0 0

* peak differential twice the amplitude, around vcm
vsourcep sourcep vcm dc 0 sin(0 {amplitude} 20k)
vsourcen sourcen vcm dc 0 sin(0 {-amplitude} 20k)

* control, bias and master, as in the filter
xcode vdd 0 pd code0 code1 code2 code3 code4 pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 code_drv
xbias vdd 0 pdn pdp nbias pbias ncas pcas vcm bias
xcore vdd 0 inp inn cia cib ntail vcm pbias nbias pdn pdp feedback vref core
xamp  vdd 0 feedback vref ntail nbias pdn pdp gm_amp

* drawn core's unit, driven alongside as in_a beside in_b
xcoreout vdd 0 cia cib coutp coutn csenp csenn vcm pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
vcoutp coutp mid 0
vcoutn coutn mid 0
lcsensep coutp csenp 1k
lcsensen coutn csenn 1k
ccsensep csenp 0 1
ccsensen csenn 0 1

* stage under test with the wire estimates of ffgm_in
xstage vdd 0 inp inn ia ib ntail vcm s1 s2 s3 s4 ra rb pg nr ffgm_stage
cw_s1 s1 0 15f
cw_s2 s2 0 18f
cw_s3 s3 0 17f
cw_s4 s4 0 17f
cw_ra ra 0 20f
cw_rb rb 0 20f
cw_pg pg 0 20f
cw_nr nr 0 4f

* study terms: conductance across each Rref, capacitance on the Rref
* nodes and across each Cc; each is zero in the design
gtrima ra vcm ra vcm {gtrim}
gtrimb rb vcm rb vcm {gtrim}
cextraa ra 0 {cextra}
cextrab rb 0 {cextra}
cextrap inp ia {ccextra}
cextran inn ib {ccextra}

* unit under test; outputs held at mid-supply, sense closed at DC only
xunit vdd 0 ia ib outp outn senp senn vcm pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
vmid  mid 0 {vdd/2}
voutp outp mid 0
voutn outn mid 0
lsensep outp senp 1k
lsensen outn senn 1k
csensep senp 0 1
csensen senn 0 1
cw_ia ia 0 20f
cw_ib ib 0 20f

.save i(voutp) i(voutn)

.control
tran 50n 102u 0 50n
let out = i(voutp) - i(voutn)
wrdata stage.txt out
.endc
.end
