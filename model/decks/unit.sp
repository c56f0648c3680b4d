model unit: small-signal transfer and node admittances of OTA units
.include header.spice
.include cells.spice
.include params.spice
.include master.spice

* ----------------------------------------------------------
* Units under test
* ----------------------------------------------------------
* Undrawn stages with their wire estimates and output arrays of each k.
* The outputs are held at vcm through sources that can drive them.
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180
vop  outdrivep 0 dc 0 ac 0
von  outdriven 0 dc 0 ac 0

.subckt unitfixture vdd inp inn ntail vcm pcas ncas nbias pbias pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
+ outdrivep outdriven k=1
xstage vdd 0 inp inn ia ib ntail vcm ffgm_in
xarray vdd 0 ia ib outp outn outp outn vcm pcas ncas nbias pbias pdn pdp
+      sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k={k}
eholdp holdp 0 vcm 0 1
eholdn holdn 0 vcm 0 1
vheldp outp drivenp dc 0
vheldn outn drivenn dc 0
edrivep drivenp holdp outdrivep 0 1
edriven drivenn holdn outdriven 0 1
cw_ia ia 0 20f
cw_ib ib 0 20f
.ends unitfixture

xunit  vdd inp inn ntail vcm pcas ncas nbias pbias pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
+      outdrivep outdriven unitfixture k=1
xsmall vdd inp inn ntail vcm pcas ncas nbias pbias pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
+      outdrivep outdriven unitfixture k=0.66
xlarge vdd inp inn ntail vcm pcas ncas nbias pbias pdn pdp sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
+      outdrivep outdriven unitfixture k=1.52

.control
set wr_singlescale

* input drive: Gm into the held outputs, the Rref nodes and the input current
ac dec 10 100k 100meg
let gm = -(v.xunit.vheldp#branch - v.xunit.vheldn#branch) / 2
let small = -(v.xsmall.vheldp#branch - v.xsmall.vheldn#branch) / 2
let large = -(v.xlarge.vheldp#branch - v.xlarge.vheldn#branch) / 2
let rref = v(xunit.xstage.rb) - v(xunit.xstage.ra)
let input = -vinp#branch / 3
wrdata input.txt real(gm) imag(gm) real(rref) imag(rref) real(input) imag(input)
wrdata scaled.txt real(small) imag(small) real(large) imag(large)

* output drive: each array's admittance at its held outputs
alter vinp ac = 0
alter vinn ac = 0
alter vop ac = 0.5
alter von ac = 0.5
alter @von[acphase] = 180
ac dec 10 100k 100meg
let unit = -(v.xunit.vheldp#branch - v.xunit.vheldn#branch) / 2
let small = -(v.xsmall.vheldp#branch - v.xsmall.vheldn#branch) / 2
let large = -(v.xlarge.vheldp#branch - v.xlarge.vheldn#branch) / 2
wrdata output.txt real(unit) imag(unit) real(small) imag(small) real(large) imag(large)
echo "done = 1"
.endc
.end
