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
xc1a     n1p n1n cap_cmim w=27.25u l=27.25u
xc1b     n1n n1p cap_cmim w=27.25u l=27.25u
xcla     nlp nln cap_cmim w=22.45u l=22.45u
xclb     nln nlp cap_cmim w=22.45u l=22.45u
xc3a     outp outn cap_cmim w=24.24u l=24.24u
xc3b     outn outp cap_cmim w=24.24u l=24.24u

* transmission zero, node1 to node3 on each side
xc2pa    n1p outp cap_cmim w=5.69u l=5.69u
xc2pb    outp n1p cap_cmim w=5.69u l=5.69u
xc2na    n1n outn cap_cmim w=5.69u l=5.69u
xc2nb    outn n1n cap_cmim w=5.69u l=5.69u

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
