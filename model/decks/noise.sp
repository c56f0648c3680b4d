model noise: input-referred noise of one OTA unit, by device group
* ==========================================================
* noise.sp  .noise of one unit with its master
* ==========================================================
.include header.spice
.include cells.spice
.include params.spice

* ---------------------------------------------------------
* Supply and code pins, running
* ---------------------------------------------------------
* No series resistors in the supply or the source legs, because their
* thermal noise would be added to the unit's.
vsupply vdd   0 {vdd}
vcode4  code4 0 {vdd * floor(code / 16)}
vcode3  code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode2  code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode1  code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode0  code0 0 {vdd * (code - 2 * floor(code / 2))}
vpd     pd    0 0

* ---------------------------------------------------------
* Control, bias and master, as in the filter
* ---------------------------------------------------------
xcode vdd 0 pd code0 code1 code2 code3 code4 pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 code_drv
xbias vdd 0 pdn pdp nbias pbias ncas pcas vcm bias
xcore vdd 0 vcm vcm mia mib ntail vcm pbias nbias pdn pdp feedback vref core
xamp  vdd 0 feedback vref ntail nbias pdn pdp gm_amp

* The core's own stage drives an output array as in_a does, with its
* outputs held apart from the unit's, so its noise reaches the unit
* only through the shared lines.
xmout vdd 0 mia mib moutp moutn msenp msenn vcm pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
vmoutp   moutp mid   0
vmoutn   moutn mid   0
lmsensep moutp msenp 1k
lmsensen moutn msenn 1k
cmsensep msenp 0     1
cmsensen msenn 0     1
cw_mia   mia   0     10f
cw_mib   mib   0     10f

* ---------------------------------------------------------
* Differential source around vcm
* ---------------------------------------------------------
* One source, so that inoise is referred to the differential input
vdiff diff 0    dc 0 ac 1
einp  inp  vcm  diff 0  0.5
einn  inn  vcm  diff 0 -0.5

* ---------------------------------------------------------
* Unit under test
* ---------------------------------------------------------
* The schematic stage, so that its devices can be named, with the wire
* estimates of ffgm_in
xstage vdd 0 inp inn ia ib ntail vcm s1 s2 s3 s4 ra rb pg nr ffgm_stage
cw_s1  s1  0 15f
cw_s2  s2  0 18f
cw_s3  s3  0 17f
cw_s4  s4  0 17f
cw_ra  ra  0 20f
cw_rb  rb  0 20f
cw_pg  pg  0 20f
cw_nr  nr  0 4f
cw_ia  ia  0 10f
cw_ib  ib  0 10f

* outputs held at mid-supply, sense closed at DC only
xunit vdd 0 ia ib outp outn senp senn vcm pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
vmid    mid  0    {vdd/2}
voutp   outp mid  0
voutn   outn mid  0
lsensep outp senp 1k
lsensen outn senn 1k
csensep senp 0    1
csensen senn 0    1

* Half the output current difference as a voltage, 1 V per A. Controlled
* sources carry no noise in .noise, so the readout adds none.
hsensep sense half voutp  0.5
hsensen half  0    voutn -0.5

.control
* Contributions in V^2/Hz rather than V/rtHz, so that a negative one
* stays negative instead of turning into a NaN
set sqrnoise
set wr_singlescale
noise v(sense) vdiff dec 20 1k 100meg 1

* ---------------------------------------------------------
* Groups, referred to the input
* ---------------------------------------------------------
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let gm = sqrt(gain)
let g1 = (onoise_n.xstage.xm1.nsg13_hv_nmos + onoise_n.xstage.xm2.nsg13_hv_nmos) / gain
let g2 = (onoise_n.xstage.xm7.nsg13_hv_nmos + onoise_n.xstage.xm8.nsg13_hv_nmos) / gain
let error = (onoise_n.xstage.xm3.nsg13_hv_nmos + onoise_n.xstage.xm4.nsg13_hv_nmos
+          + onoise_n.xstage.xm5.nsg13_hv_nmos + onoise_n.xstage.xm6.nsg13_hv_nmos) / gain
let rref = (onoise_n.xstage.xrra.nr1 + onoise_n.xstage.xrrb.nr1) / gain
let rest = inoise_spectrum - g1 - g2 - error - rref

* ---------------------------------------------------------
* Fully-on switches
* ---------------------------------------------------------
* A fully-on kit switch can return negative thermal noise in .noise, which
* would quietly lower the total. The most negative sum is printed. A
* negative device elsewhere shows up in the rest group.
let negative = 0 * frequency
foreach device xunit.xsp0 xunit.xsp1 xunit.xsp2 xunit.xsp3 xunit.xsp4 xunit.xss0 xunit.xss1
+ xunit.xss2 xunit.xss3 xunit.xss4 xunit.xssd xamp.xma2
  let part = onoise_n.{$device}.nsg13_hv_nmos
  let negative = negative + (part - abs(part)) / 2
end
let switch_negative = vecmin(negative / gain)

wrdata noise.txt inoise_spectrum gm g1 g2 error rref rest
echo "switch_negative = $&switch_negative"
.endc
.end
