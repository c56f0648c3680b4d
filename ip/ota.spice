* ==========================================================
* ota.spice  One OTA unit: input stage and output array
* ==========================================================
.include ffgm_in.spice
.include ota_out.spice

.subckt ota vdd vss inp inn outp outn senp senn vcm ntail pcas ncas nbias pbias pdn pdp
+ sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 k=1
xstage  vdd vss inp inn ia ib ntail vcm ffgm_in
xoutput vdd vss ia ib outp outn senp senn vcm pcas ncas nbias pbias pdn pdp
+       sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k={k}

* wire estimate, stage to array, as the drawn core's ia and ib
cw_ia ia vss 20f
cw_ib ib vss 20f
.ends ota
