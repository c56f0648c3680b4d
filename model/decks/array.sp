model array: DC transfer of the output array at k = 1, 0.66 and 1.52
.include header.spice
.include cells.spice
.include params.spice
.include master.spice
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

* ----------------------------------------------------------
* Arrays under test
* ----------------------------------------------------------
* The mirror inputs sink the stage's quiescent current plus and minus half
* of the swept differential current (vdrive, in volts read as amperes).
* The outputs are held at vcm + and - half of vout.
vdrive drive 0 dc 0
vout   outdiff 0 dc 0

.subckt arrayfixture vdd ntail vcm pcas ncas nbias pbias pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
+ drive outdiff k=1
bsinka ia 0 i = {quiescent} + v(drive) / 2
bsinkb ib 0 i = {quiescent} - v(drive) / 2
xarray vdd 0 ia ib outp outn outp outn vcm pcas ncas nbias pbias pdn pdp
+      sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k={k}
boutp holdp 0 v = v(vcm) + v(outdiff) / 2
boutn holdn 0 v = v(vcm) - v(outdiff) / 2
vheldp outp holdp dc 0
vheldn outn holdn dc 0
cw_ia ia 0 20f
cw_ib ib 0 20f
.ends arrayfixture

xunit  vdd ntail vcm pcas ncas nbias pbias pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
+      drive outdiff arrayfixture k=1
xsmall vdd ntail vcm pcas ncas nbias pbias pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
+      drive outdiff arrayfixture k=0.66
xlarge vdd ntail vcm pcas ncas nbias pbias pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
+      drive outdiff arrayfixture k=1.52

.control
set wr_singlescale
let value = -currentspan / 2
set lower = "$&value"
let value = currentspan / 2
set upper = "$&value"
let value = currentspan / 100
set interval = "$&value"
let value = -outspan / 2
set outlower = "$&value"
let value = outspan / 2
set outupper = "$&value"
let value = outspan / 50
set outinterval = "$&value"

* Current into each held output, sourced by the array; the differential
* output current is half the difference of the two sides.
dc vdrive $lower $upper $interval
let unit = (v.xunit.vheldp#branch - v.xunit.vheldn#branch) / 2
let small = (v.xsmall.vheldp#branch - v.xsmall.vheldn#branch) / 2
let large = (v.xlarge.vheldp#branch - v.xlarge.vheldn#branch) / 2
wrdata transfer.txt unit small large

dc vout $outlower $outupper $outinterval
let unit = (v.xunit.vheldp#branch - v.xunit.vheldn#branch) / 2
let small = (v.xsmall.vheldp#branch - v.xsmall.vheldn#branch) / 2
let large = (v.xlarge.vheldp#branch - v.xlarge.vheldn#branch) / 2
wrdata output.txt unit small large
echo "done = 1"
.endc
.end
