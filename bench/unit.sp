unit: one OTA unit (in_a) with its master, Gm, excess phase and output resistance at code 31
.include ../ip/core.spice
.include ../ip/ota_out.spice
.include ../ip/gm_amp.spice
.include ../ip/bias.spice
.include ../ip/code_drv.spice
.include rig.spice

* code 31, running
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
vpd    pd    0 0

* differential source around vcm
vsourcep sourcep vcm dc 0 ac 0.5
vsourcen sourcen vcm dc 0 ac 0.5 180

* control, bias and master, as in the filter
xcode vdd 0 pd code0 code1 code2 code3 code4 pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 code_drv
xbias vdd 0 pdn pdp nbias pbias ncas pcas vcm bias
xcore vdd 0 inp inn ia ib ntail vcm pbias nbias pdn pdp feedback vref core
xamp  vdd 0 feedback vref ntail nbias pdn pdp gm_amp

* unit under test; outputs held at mid-supply, sense closed at DC only and held
* at AC ground, so the CMFB takes no part in the AC figures
xunit vdd 0 ia ib outp outn senp senn vcm pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
vmid  mid 0 {vdd/2}
voutp outp mid dc 0 ac 0
voutn outn mid dc 0 ac 0
lsensep outp senp 1k
lsensen outn senn 1k
csensep senp 0 1
csensen senn 0 1
cw_ia ia 0 10f
cw_ib ib 0 10f

.control
* transconductance and its phase
ac dec 20 100k 100meg
let current = mag(voutp#branch)
let angle = ph(voutp#branch)
meas ac gm find current at=100k
meas ac lag find angle at=10meg
let gm_us = gm * 1e6
let phase_deg = -lag * 180 / pi
echo "gm_us = $&gm_us"
echo "phase_deg = $&phase_deg"
set transconductance = "$&gm"

* output resistance, outputs at mid-supply +- 120 mV
alter vsourcep ac = 0
alter vsourcen ac = 0
alter voutp ac = 1
alter voutp dc = 0.12
alter voutn dc = -0.12
ac dec 10 100k 1meg
let conductance = abs(real(voutp#branch))
meas ac high find conductance at=100k
set conductance_high = "$&high"
alter voutp dc = -0.12
alter voutn dc = 0.12
ac dec 10 100k 1meg
let conductance = abs(real(voutp#branch))
meas ac low find conductance at=100k
compose conductances values $conductance_high $&low
let rout = 1 / vecmax(conductances)
let rout_mohm = rout / 1e6
let gm_rout = $transconductance * rout
echo "rout_mohm = $&rout_mohm"
echo "gm_rout = $&gm_rout"
.endc
.end
