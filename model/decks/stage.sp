model stage: DC sweeps of the pairs of one input stage at the master's bias
.include header.spice
.include cells.spice
.include params.spice
.include master.spice
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

* ----------------------------------------------------------
* Stage under test
* ----------------------------------------------------------
* The schematic stage, whose Rref nodes are ports. ia and ib feed an output
* array as in the filter, so the G1 and G3 drains move with the array's
* diodes as they do there. Holding them still leaves a cubic term near
* -74 dB at 280 mV that the drain swing takes out again. vsensea and
* vsenseb read the current that the array gives the stage.
vinp  inp  vcm dc 0
binn  inn  0   v = 2 * v(vcm) - v(inp)
xdut  vdd 0 inp inn ia ib ntail vcm s1 s2 s3 s4 ra rb pg nr ffgm_stage
vsensea ia arraya dc 0
vsenseb ib arrayb dc 0
xarr  vdd 0 arraya arrayb outp outn outp outn vcm pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
eoutp outp 0 vcm 0 1
eoutn outn 0 vcm 0 1
cw_ia ia 0 20f
cw_ib ib 0 20f

* Rref forcing, open for the natural sweep: rb = inp - x/2 and ra = inn + x/2
* give the error pairs exactly +x/2 and -x/2 whatever the input
vresidue x 0 dc 0
bforceb forceb 0 v = v(inp) - v(x) / 2
bforcea forcea 0 v = v(inn) + v(x) / 2
rforceb rb forceb 1e15
rforcea ra forcea 1e15

.control
* operating point
op
let quiescent = -(vsensea#branch + vsenseb#branch) / 2
echo "quiescent = $&quiescent"
let ntail_v = v(ntail)
echo "ntail = $&ntail_v"

* sweep limits as variables, which outlive the plot they were made in
set wr_singlescale
let value = -span / 4
set lower = "$&value"
let value = span / 4
set upper = "$&value"
let value = step / 2
set half = "$&value"
let value = -residue
set least = "$&value"
set most = "$&residue"
set interval = "$&step"

* natural sweep: G1 and G3 into the array, G2 into Rref
dc vinp $lower $upper $half
let vid = 2 * v(inp) - 2 * v(vcm)
let current = vsensea#branch - vsenseb#branch
let vr = v(rb) - v(ra)
wrdata natural.txt vid current vr

* forced residue: G1 alone at x = 0, then the error pairs alone at vid = 0,
* with the Rref nodes held at vcm
alter rforcea r = 1e-3
alter rforceb r = 1e-3
dc vinp $lower $upper $half
let vid = 2 * v(inp) - 2 * v(vcm)
let current = vsensea#branch - vsenseb#branch
wrdata main.txt vid current
dc vresidue $least $most $interval
let current = vsensea#branch - vsenseb#branch
wrdata error.txt v(x) current

echo "done = 1"
.endc
.end
