* ==========================================================
* bias.spice  constant-gm reference, cascode biases, vcm buffer
* ==========================================================
.subckt bias vdd vss pdn pdp nbias pbias ncas pcas vcm

* ----------------------------------------------------------
* Beta-multiplier core
* ----------------------------------------------------------
* The core diodes drive the nbias and pbias lines directly, so a
* 10u/2u NMOS or 20u/2u PMOS on those lines copies the core current.
* nbias diode, same size as the 10u/2u bias devices
xmn1  nbias   nbias   vss     vss  sg13_hv_nmos w=10u l=2u ng=1 as=3.4p  ad=3.4p ps=20.68u pd=20.68u
* four 10u fingers, K = 4
xmn2  pbias   nbias   degen   vss  sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* about 10.4 kohm, sets 10 uA at tt
xrs   degen   vss     vss     rppd w=1u l=40u b=0
* pbias diode, same size as the 20u/2u bias devices
xmp3  pbias   pbias   vdd     vdd  sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmp4  nbias   pbias   vdd     vdd  sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ----------------------------------------------------------
* Start-up
* ----------------------------------------------------------
* The long pull-up has its gate on ncas, so once the core runs it
* carries only about 0.3 uA into the detector, which holds kick low.
xmsu1 pullup  pdn     vdd     vdd  sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-up, under 0.4 uA at fast_hot
xmsu2 kick    ncas    pullup  vdd  sg13_hv_pmos w=0.5u l=50u   ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* detector, sinks several uA at the nbias level
xmsu3 kick    nbias   vss     vss  sg13_hv_nmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsu4 kick    pdn     vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* kick device, strong enough to pull pbias down against 1 pF
xmsu5 pbias   kick    vss     vss  sg13_hv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------
* NMOS cascode bias
* ----------------------------------------------------------
* ncas = Vgs at 2 uA/um plus about 0.4 V across the rppd, which
* leaves about 0.3 V for the device under a cascode after body effect
xmc1  ncas    pbias   vdd     vdd  sg13_hv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrnc  ncas    ndiode  vss     rppd w=1u l=155u b=0
xmc2  ndiode  ndiode  vss     vss  sg13_hv_nmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ----------------------------------------------------------
* PMOS cascode bias
* ----------------------------------------------------------
xmc3  pcas    nbias   vss     vss  sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrpc  pdiode  pcas    vss     rppd w=1u l=155u b=0
xmc4  pdiode  pdiode  vdd     vdd  sg13_hv_pmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ----------------------------------------------------------
* vcm divider
* ----------------------------------------------------------
* Eight equal 82.5 kohm units draw 5 uA. The switch is wide so its
* drop stays under 1 mV of vcm error.
xmdv  top     pdn     vdd     vdd  sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrd1  top     upper2  vss     rppd w=0.5u l=158.6u b=0
xrd2  upper2  upper3  vss     rppd w=0.5u l=158.6u b=0
xrd3  upper3  upper4  vss     rppd w=0.5u l=158.6u b=0
xrd4  upper4  tap     vss     rppd w=0.5u l=158.6u b=0
xrd5  tap     lower2  vss     rppd w=0.5u l=158.6u b=0
xrd6  lower2  lower3  vss     rppd w=0.5u l=158.6u b=0
xrd7  lower3  lower4  vss     rppd w=0.5u l=158.6u b=0
xrd8  lower4  vss     vss     rppd w=0.5u l=158.6u b=0

* ----------------------------------------------------------
* vcm buffer
* ----------------------------------------------------------
* 20 uA tail, so the Miller slew is near 7 V/us for wake-up
xmb1  tail    nbias   vss     vss  sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* input pair at 2 uA/um keeps the tail in saturation at slow_cold
xmb2  mirror  vcm     tail    vss  sg13_hv_nmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb3  stage1  tap     tail    vss  sg13_hv_nmos w=5u  l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb4  mirror  mirror  vdd     vdd  sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmb5  stage1  mirror  vdd     vdd  sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 24 mirror units, 240 uA matches the sink with no systematic offset
xmb6  vcm     stage1  vdd     vdd  sg13_hv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u
* The 240 uA sink must take the G2 source currents of all eight input
* stages (about 190 uA) while their pairs are cut off, as at power-up with
* the ladder below vcm. A weaker sink lets them pull vcm to about 3 V, and
* then a second DC state holds the ladder at vss.
xmb7  vcm     nbias   vss     vss  sg13_hv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u
* about 11.7 kohm puts the zero in the left half plane
xrz   stage1  zero    vss     rppd w=1u l=45u b=0
* 3.0 pF Miller capacitor
xcc   zero    vcm     cap_cmim w=44.7u l=44.7u
* 1.0 pF decoupling on the line
xcd   vcm     vss     cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------
* stage1 is held at vdd so the output device stays off while vcm
* is clamped to vss.
xmpd1 nbias   pdn     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd2 ncas    pdn     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd3 vcm     pdn     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd4 pbias   pdp     vdd     vdd  sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd5 pcas    pdp     vdd     vdd  sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd6 stage1  pdp     vdd     vdd  sg13_hv_pmos w=2u l=0.4u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------
cw_degen  degen  vss 2f
cw_pullup pullup vss 1f
cw_kick   kick   vss 2f
cw_ndiode ndiode vss 2f
cw_pdiode pdiode vss 2f
cw_top    top    vss 2f
cw_tap    tap    vss 3f
cw_tail   tail   vss 2f
cw_mirror mirror vss 2f
cw_stage1 stage1 vss 2f
cw_zero   zero   vss 1f

.ends bias
