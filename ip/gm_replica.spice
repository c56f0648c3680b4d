* ==========================================================
* gm_replica.spice  Master replica pair setting gm = 1/R
* ==========================================================
.subckt gm_replica vdd vss ntail vcm pbias nbias pdn pdp vfb vref

* ---------------------------------------------------------
* Step string
* ---------------------------------------------------------
* 3 uA gives a 75 mV step across R2. The replica pair's offset, the
* sources' and gm_amp's errors move gm R by their share of the step, and
* on mismatch seeds they set the filter's HD3 (design note 12); a 75 mV
* step halves that for a square-law curvature error of about 0.8 percent.
* Two fingers of the former 3u unit keep the density of the pbias mirror.
xmt6  ns6   pbias  vdd   vdd  sg13_hv_pmos w=6u   l=2u    ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmt11 vref  pdn    ns6   vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* R3 and R2 are two units each and R1 four units on each side, so
* gm = (R1 + R2 + R3)/(R1 R2) = 8R/(8R^2) = 1/R
xr3a  vref  n3     vss  rppd w=1u l=48.4u b=0
xr3b  n3    na     vss  rppd w=1u l=48.4u b=0
xr2a  na    n2     vss  rppd w=1u l=48.4u b=0
xr2b  n2    nb     vss  rppd w=1u l=48.4u b=0

* String return
* Sinks the string current again, so vcm only sees the pbias to nbias
* mismatch. Both power-down switches sit on the drain side to leave the
* mirror ratios alone.
xmt12 vcm   pdp    ns7   vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmt7  ns7   nbias  vss   vss  sg13_hv_nmos w=3u   l=2u    ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* ---------------------------------------------------------
* Replica pair and tail
* ---------------------------------------------------------
* Mt1 drains into the foot of the string. The string current and the
* pair current then share R1a, so the comparison of vfb with vref needs
* no matched pair of currents.
xmt1  nb    na     cs    vss  sg13_hv_nmos w=6u   l=2u    ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmt2  vfb   nb     cs    vss  sg13_hv_nmos w=6u   l=2u    ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmt5  cs    ntail  vss   vss  sg13_hv_nmos w=16u  l=1u    ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* ---------------------------------------------------------
* R1 loads
* ---------------------------------------------------------
xr1a  nb    n1a    vss  rppd w=1u l=48.4u b=0
xr1b  n1a   n1b    vss  rppd w=1u l=48.4u b=0
xr1c  n1b   n1c    vss  rppd w=1u l=48.4u b=0
xr1d  n1c   vcm    vss  rppd w=1u l=48.4u b=0
xr1e  vfb   n1e    vss  rppd w=1u l=48.4u b=0
xr1f  n1e   n1f    vss  rppd w=1u l=48.4u b=0
xr1g  n1f   n1g    vss  rppd w=1u l=48.4u b=0
xr1h  n1g   vcm    vss  rppd w=1u l=48.4u b=0

* ---------------------------------------------------------
* Drain sources
* ---------------------------------------------------------
* Their common error only moves both drains and flows into vcm. Only
* their mismatch reaches the comparison.
xmt3  nb    pg     vdd   vdd  sg13_hv_pmos w=4u   l=2u    ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmt4  vfb   pg     vdd   vdd  sg13_hv_pmos w=4u   l=2u    ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* quarter-tail replica for the source gate
* Finger widths equal those of the tail, pair and sources. Narrower
* fingers missed the current density by several percent.
xmt8  nr    ntail  vss   vss  sg13_hv_nmos w=4u   l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt9  pg    vcm    nr    vss  sg13_hv_nmos w=3u   l=2u    ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmt10 pg    pg     vdd   vdd  sg13_hv_pmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends gm_replica
