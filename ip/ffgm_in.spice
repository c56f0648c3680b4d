* ==========================================================
* ffgm_in.spice  Feedforward linearised input transconductor
* ==========================================================
* ffgm_stage holds the devices and brings out the inner nets. The core
* draws it; every other copy is ffgm_in, which adds the wire estimates.
.subckt ffgm_stage vdd vss inp inn ia ib ntail vcm s1 s2 s3 s4 ra rb pg nr

* ---------------------------------------------------------
* G1 main pair
* ---------------------------------------------------------
* 6u/2u gives gm = 80 uS at 12 uA with about 0.3 V overdrive
xm1   ia    inp    s1    vss  sg13_hv_nmos w=6u  l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm2   ib    inn    s1    vss  sg13_hv_nmos w=6u  l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* stays saturated with the inputs at 1.38 V at slow_cold (0.2 V above vdsat)
xm14  s1    ntail  vss   vss  sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---------------------------------------------------------
* G2 reference pair and Rref
* ---------------------------------------------------------
xm7   ra    inp    s2    vss  sg13_hv_nmos w=6u  l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm8   rb    inn    s2    vss  sg13_hv_nmos w=6u  l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm15  s2    ntail  vss   vss  sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* one 12.5 kohm unit per half
xrra  ra    vcm    vss  rppd w=1u l=48.4u b=0
xrrb  rb    vcm    vss  rppd w=1u l=48.4u b=0

* G2 drain sources
* Each carries half a tail, so Rref passes well under 0.1 uA into vcm.
* At 2u length the 0.3 to 0.5 V Vsd step from the diode costs under
* 0.3 percent of current.
xmp7  ra    pg     vdd   vdd  sg13_hv_pmos w=4u  l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp8  rb    pg     vdd   vdd  sg13_hv_pmos w=4u  l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ---------------------------------------------------------
* Quarter-tail replica for the source gate
* ---------------------------------------------------------
* One tail finger feeds one pair finger gated at vcm, so the replica
* tail drain sits where the pair sources sit.
xmtr  nr    ntail  vss   vss  sg13_hv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmvr  pg    vcm    nr    vss  sg13_hv_nmos w=3u  l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpr  pg    pg     vdd   vdd  sg13_hv_pmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------
* G3a and G3b error pairs
* ---------------------------------------------------------
* G3a compares inp with rb and G3b compares inn with ra. Both add
* g (vid - vR) to the G1 current at ia and ib.
xm3   ia    inp    s3    vss  sg13_hv_nmos w=6u  l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm4   ib    rb     s3    vss  sg13_hv_nmos w=6u  l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm13  s3    ntail  vss   vss  sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xm5   ib    inn    s4    vss  sg13_hv_nmos w=6u  l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm6   ia    ra     s4    vss  sg13_hv_nmos w=6u  l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm16  s4    ntail  vss   vss  sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---------------------------------------------------------
* Phase compensation
* ---------------------------------------------------------
* The pole at the Rref nodes makes vR lag, so the error pairs lead the
* output current by about 0.9 degree at 10 MHz. Cc couples each input
* to its own output node and cancels that phase lead (about 0.06 degree per fF).
xcca  inp   ia     cap_cmim w=3.1u l=3.1u
xccb  inn   ib     cap_cmim w=3.1u l=3.1u

.ends ffgm_stage

* ---------------------------------------------------------
* Undrawn copy with wire estimates
* ---------------------------------------------------------
* The estimates are the wiring of the same nets in the drawn core,
* from its capacitance extraction, so every copy sees the Rref pole
* that the core has.
.subckt ffgm_in vdd vss inp inn ia ib ntail vcm
xstage vdd vss inp inn ia ib ntail vcm s1 s2 s3 s4 ra rb pg nr ffgm_stage
cw_s1 s1    vss    15f
cw_s2 s2    vss    18f
cw_s3 s3    vss    17f
cw_s4 s4    vss    17f
cw_ra ra    vss    20f
cw_rb rb    vss    20f
cw_pg pg    vss    20f
cw_nr nr    vss    4f
.ends ffgm_in
