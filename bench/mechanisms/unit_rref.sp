unit_rref: gm R and the Rref node pole of the undrawn stage in the unit, code 31
.include ../../ip/core.spice
.include ../../ip/ota_out.spice
.include ../../ip/gm_amp.spice
.include ../../ip/bias.spice
.include ../../ip/code_drv.spice
.include ../rig.spice
.param gtrim=0 cextra=0 ccextra=0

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

* probes: current into ra, and one Cc alone
iprobe vcm ra dc 0 ac 0
vccprobe ccprobe 0 dc 0 ac 1
xccprobe ccprobe 0 cap_cmim w=3.1u l=3.1u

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

.control
* gm R at 10 kHz and the lag of vR from the input
ac dec 20 1k 100meg
let ratio = (v(rb) - v(ra)) / (v(inp) - v(inn))
let gain = mag(ratio)
let lag = -ph(ratio)
meas ac gm_r find gain at=10k
meas ac lag_1meg find lag at=1meg
meas ac lag_10meg find lag at=10meg
let gm_r_error_pct = 100 * (gm_r - 1)
let pole_mhz = 10 / tan(lag_10meg)
let lag_1meg_deg = lag_1meg * 180 / pi
echo "gm_r_error_pct = $&gm_r_error_pct"
echo "vr_lag_1meg_deg = $&lag_1meg_deg"
echo "vr_pole_mhz = $&pole_mhz"

* admittance of ra with the input at rest, and the value of one Cc
let cc = imag(vccprobe#branch) / (2 * pi * frequency)
meas ac cc_value find cc at=1meg
alter vsourcep ac = 0
alter vsourcen ac = 0
alter iprobe ac = 1
ac dec 20 1k 100meg
let admittance = 1 / v(ra)
let conductance = real(admittance)
let capacitance = imag(admittance) / (2 * pi * frequency)
meas ac g_ra find conductance at=10k
meas ac c_ra find capacitance at=1meg
let r_ra_kohm = 1 / g_ra / 1000
let c_ra_ff = c_ra * 1e15
let cc_ff = abs(cc_value) * 1e15
let pole_ra_mhz = g_ra / (2 * pi * c_ra) / 1e6
echo "r_ra_kohm = $&r_ra_kohm"
echo "c_ra_ff = $&c_ra_ff"
echo "pole_ra_mhz = $&pole_ra_mhz"
echo "cc_ff = $&cc_ff"
.endc
.end
