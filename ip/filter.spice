* ==========================================================
* filter.spice  Third-order elliptic gm-C low-pass filter
* ==========================================================
.include core.spice
.include ota.spice
.include ota_out.spice
.include gm_amp.spice
.include bias.spice
.include code_drv.spice

* ----------------------------------------------------------
* filter_body: the whole filter, with the common-mode sense
* nets of every node and the master amplifier output brought
* out so that loop-gain benches can break them. filter ties them.
* ----------------------------------------------------------
.subckt filter_body vdd vss inp inn outp outn vcm code4 code3 code2 code1 code0 pd
+ n1p n1n nlp nln s1p s1n slp sln s3p s3n ntail ntaildrive

* control, bias and master
xcode    vdd vss pd code0 code1 code2 code3 code4 pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 code_drv
xbias    vdd vss pdn pdp nbias pbias ncas pcas vcm bias
xcore    vdd vss inp inn ia ib ntail vcm pbias nbias pdn pdp feedback reference core
xamp     vdd vss feedback reference ntaildrive nbias pdn pdp gm_amp

* input units: in_a (stage in the core) and in_b, 0 dB passband gain
xina     vdd vss ia ib n1p n1n s1p s1n vcm pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
xinb     vdd vss inp inn n1p n1n s1p s1n vcm ntail pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota k=1

* terminations
xt1      vdd vss n1n n1p n1p n1n s1p s1n vcm ntail pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota k=1
xt3      vdd vss outn outp outp outn s3p s3n vcm ntail pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota k=1

* gyrator; nodeL scaled down by 0.66 and read back by 1.52
xg1l     vdd vss n1p n1n nlp nln slp sln vcm ntail pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota k=0.66
xg3l     vdd vss outn outp nlp nln slp sln vcm ntail pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota k=0.66
xgl1     vdd vss nln nlp n1p n1n s1p s1n vcm ntail pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota k=1.52
xgl3     vdd vss nlp nln outp outn s3p s3n vcm ntail pcas ncas nbias pbias pdn pdp
+        sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota k=1.52

* ladder capacitors, anti-parallel cap_cmim halves (1.5 fF/um2)
* node1 and nodeL carry part of C1 and CL as capacitors to vss on each
* side (1.3 pF and 0.5 pF), which add half their value to the ladder and
* give the CMFB loops, four and two units on these nodes, the common-mode
* capacitance for their G_cm (design note 11)
xc1a     n1p n1n cap_cmim w=22.75u l=22.75u
xc1b     n1n n1p cap_cmim w=22.75u l=22.75u
xcla     nlp nln cap_cmim w=20.33u l=20.33u
xclb     nln nlp cap_cmim w=20.33u l=20.33u
xg1p     n1p vss cap_cmim w=29.15u l=29.15u
xg1n     n1n vss cap_cmim w=29.15u l=29.15u
xglp     nlp vss cap_cmim w=18.14u l=18.14u
xgln     nln vss cap_cmim w=18.14u l=18.14u
xc3a     outp outn cap_cmim w=24.03u l=24.03u
xc3b     outn outp cap_cmim w=24.03u l=24.03u

* transmission zero, node1 to node3 on each side
xc2pa    n1p outp cap_cmim w=5.64u l=5.64u
xc2pb    outp n1p cap_cmim w=5.64u l=5.64u
xc2na    n1n outn cap_cmim w=5.64u l=5.64u
xc2nb    outn n1n cap_cmim w=5.64u l=5.64u

* wire estimates of the ladder nodes
cw_n1p   n1p vss 20f
cw_n1n   n1n vss 20f
cw_nlp   nlp vss 20f
cw_nln   nln vss 20f
cw_outp  outp vss 20f
cw_outn  outn vss 20f
cw_ia    ia vss 10f
cw_ib    ib vss 10f
cw_ntail ntail vss 100f
.ends filter_body

* ----------------------------------------------------------
* filter: the IP, every loop closed
* ----------------------------------------------------------
.subckt filter vdd vss inp inn outp outn vcm code4 code3 code2 code1 code0 pd
xbody vdd vss inp inn outp outn vcm code4 code3 code2 code1 code0 pd
+     n1p n1n nlp nln n1p n1n nlp nln outp outn ntail ntail
+     filter_body
.ends filter
