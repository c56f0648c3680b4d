unit_core: output-current THD of the unit whose stage is the drawn core, 1 MHz, code 31
.include ../../ip/core.spice
.include ../../ip/ota_out.spice
.include ../../ip/gm_amp.spice
.include ../../ip/bias.spice
.include ../../ip/code_drv.spice
.include ../rig.spice
.param amplitude=0.14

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

* control, bias and master, as in the filter
xcode vdd 0 pd code0 code1 code2 code3 code4 pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 code_drv
xbias vdd 0 pdn pdp nbias pbias ncas pcas vcm bias
xcore vdd 0 inp inn ia ib ntail vcm pbias nbias pdn pdp feedback vref core
xamp  vdd 0 feedback vref ntail nbias pdn pdp gm_amp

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
cw_ia ia 0 10f
cw_ib ib 0 10f

.save i(voutp) i(voutn)

.control
tran 1n 6u 0 1n
let out = i(voutp) - i(voutn)
wrdata stage.txt out
.endc
.end
