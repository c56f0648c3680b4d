* ==========================================================
* master.spice  Supply, code pins, bias and master loop
* ==========================================================
* The master's replica sits in the core, whose stage drives an output
* array of its own as in the filter, so ntail settles where it does there.

vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

* code pins from the parameter code, 1 to 31
vcode4 code4 0 {vdd * floor(code / 16)}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vpd    pd    0 0

xcode   vdd 0 pd code0 code1 code2 code3 code4 pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 code_drv
xbias   vdd 0 pdn pdp nbias pbias ncas pcas vcm bias
xcore   vdd 0 vcm vcm core_a core_b ntail vcm pbias nbias pdn pdp feedback reference core
xamp    vdd 0 feedback reference ntail nbias pdn pdp gm_amp
xcorout vdd 0 core_a core_b coreoutp coreoutn coreoutp coreoutn vcm pcas ncas nbias pbias pdn pdp
+       sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
ecoreoutp coreoutp 0 vcm 0 1
ecoreoutn coreoutn 0 vcm 0 1
cw_ntail ntail 0 100f
