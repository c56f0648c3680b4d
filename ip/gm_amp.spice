* ==========================================================
* gm_amp.spice  Master loop amplifier driving the ntail line
* ==========================================================
.subckt gm_amp vdd vss vfb vref ntail nbias pdn pdp

* ---------------------------------------------------------
* Tail bias from nbias
* ---------------------------------------------------------
xma1  pb    nbias  ns    vss  sg13_hv_nmos w=2.5u l=2u    ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xma2  ns    pdp    vss   vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma3  pb    pb     vdd   vdd  sg13_hv_pmos w=5u   l=2u    ng=1 as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xma4  ts    pb     vdd   vdd  sg13_hv_pmos w=10u  l=2u    ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u

* ---------------------------------------------------------
* Input pair and mirror
* ---------------------------------------------------------
* PMOS inputs over an NMOS mirror put the balanced output at an NMOS
* Vgs close to the density of the pair tails, which keeps the
* systematic input offset small at every corner. vfb drives the output
* side and is the inverting input. The tail gates on ntail form the
* dominant pole, so no compensation capacitor is placed.
xma5  mir   vref   ts    vdd  sg13_hv_pmos w=20u  l=2u    ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
xma6  ntail vfb    ts    vdd  sg13_hv_pmos w=20u  l=2u    ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u
* The mirror's offset, referred to the inputs, moves gm R by its share of
* the replica step: 8u/4u keeps the W/L of 2u/1u at sixteen times the area,
* a quarter of the Vt mismatch. Its pole at mir stays far above the loop's
* crossing, which the ntail line sets.
xma7  mir   mir    vss   vss  sg13_hv_nmos w=8u   l=4u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xma8  ntail mir    vss   vss  sg13_hv_nmos w=8u   l=4u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---------------------------------------------------------
* Power-down
* ---------------------------------------------------------
xma9  pb    pdp    vdd   vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma10 ntail pdn    vss   vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------
cw_pb   pb    vss  2f
cw_ns   ns    vss  1f
cw_ts   ts    vss  2f
cw_mir  mir   vss  2f

.ends gm_amp
