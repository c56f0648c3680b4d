thd_all: 1 MHz, 400 mVpp tone through the filter built on undrawn stages with study terms
.include ../../ip/core.spice
.include ../../ip/ota_out.spice
.include ../../ip/gm_amp.spice
.include ../../ip/bias.spice
.include ../../ip/code_drv.spice
.include ../rig.spice
.param gtrim=0 cextra=0

* ----------------------------------------------------------
* Unit with an undrawn stage and the study terms
* ----------------------------------------------------------
* As ota with ffgm_in, plus a conductance across each Rref and
* capacitance on the Rref nodes; both are zero in the design.
.subckt ota_study vdd vss inp inn outp outn senp senn vcm ntail pcas ncas nbias pbias pdn pdp
+ sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 k=1
xstage  vdd vss inp inn ia ib ntail vcm s1 s2 s3 s4 ra rb pg nr ffgm_stage
xoutput vdd vss ia ib outp outn senp senn vcm pcas ncas nbias pbias pdn pdp
+       sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k={k}
cw_s1 s1 vss 15f
cw_s2 s2 vss 18f
cw_s3 s3 vss 17f
cw_s4 s4 vss 17f
cw_ra ra vss {20f + cextra}
cw_rb rb vss {20f + cextra}
cw_pg pg vss 20f
cw_nr nr vss 4f
cw_ia ia vss 20f
cw_ib ib vss 20f
gtrima ra vcm ra vcm {gtrim}
gtrimb rb vcm rb vcm {gtrim}
.ends ota_study

* next stage
cloadp outp 0 1p
cloadn outn 0 1p

* code 31, running
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
vpd    pd    0 0

* 200 mV peak differential around vcm
vsourcep sourcep vcm dc 0 sin(0 0.1 1meg)
vsourcen sourcen vcm dc 0 sin(0 -0.1 1meg)

* ----------------------------------------------------------
* Filter as filter_body, every loop closed
* ----------------------------------------------------------
xcode vdd 0 pd code0 code1 code2 code3 code4 pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 code_drv
xbias vdd 0 pdn pdp nbias pbias ncas pcas vcm bias
xcore vdd 0 vcm vcm ia ib ntail vcm pbias nbias pdn pdp feedback reference core
xamp  vdd 0 feedback reference ntail nbias pdn pdp gm_amp

xina  vdd 0 inp inn n1p n1n n1p n1n vcm ntail pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_study k=1

* the drawn core keeps the master; its stage idles at vcm into a held unit
xidle vdd 0 ia ib idlep idlen idlep idlen vcm pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_out k=1
vmid   mid   0 {vdd/2}
vidlep idlep mid 0
vidlen idlen mid 0
xinb  vdd 0 inp inn n1p n1n n1p n1n vcm ntail pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_study k=1
xt1   vdd 0 n1n n1p n1p n1n n1p n1n vcm ntail pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_study k=1
xt3   vdd 0 outn outp outp outn outp outn vcm ntail pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_study k=1
xg1l  vdd 0 n1p n1n nlp nln nlp nln vcm ntail pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_study k=0.66
xg3l  vdd 0 outn outp nlp nln nlp nln vcm ntail pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_study k=0.66
xgl1  vdd 0 nln nlp n1p n1n n1p n1n vcm ntail pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_study k=1.52
xgl3  vdd 0 nlp nln outp outn outp outn vcm ntail pcas ncas nbias pbias pdn pdp
+     sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 ota_study k=1.52

* ladder capacitors
xc1a  n1p n1n cap_cmim w=22.75u l=22.75u
xc1b  n1n n1p cap_cmim w=22.75u l=22.75u
xcla  nlp nln cap_cmim w=20.33u l=20.33u
xclb  nln nlp cap_cmim w=20.33u l=20.33u
xg1p  n1p 0   cap_cmim w=29.15u l=29.15u
xg1n  n1n 0   cap_cmim w=29.15u l=29.15u
xglp  nlp 0   cap_cmim w=18.14u l=18.14u
xgln  nln 0   cap_cmim w=18.14u l=18.14u
xc3a  outp outn cap_cmim w=24.03u l=24.03u
xc3b  outn outp cap_cmim w=24.03u l=24.03u
xc2pa n1p outp cap_cmim w=5.64u l=5.64u
xc2pb outp n1p cap_cmim w=5.64u l=5.64u
xc2na n1n outn cap_cmim w=5.64u l=5.64u
xc2nb outn n1n cap_cmim w=5.64u l=5.64u

* wire estimates of the ladder nodes
cw_n1p   n1p   0 20f
cw_n1n   n1n   0 20f
cw_nlp   nlp   0 20f
cw_nln   nln   0 20f
cw_outp  outp  0 20f
cw_outn  outn  0 20f
cw_ia    ia    0 10f
cw_ib    ib    0 10f
cw_ntail ntail 0 100f

.save v(outp) v(outn)

.control
tran 1n 6u 0 1n
let out = v(outp) - v(outn)
wrdata thd.txt out
.endc
.end
