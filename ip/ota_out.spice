* ==========================================================
* ota_out.spice  programmable cascoded mirror output with CMFB
* ==========================================================
.subckt ota_out vdd vss ia ib outp outn senp senn vcm pcas ncas nbias pbias pdn pdp
+ sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4 k=1

* nbias and pbias are not used, because every current here is a copy of ia
* and ib. k scales the output units, the sinks and the CMFB reference alike.
.param nd={ceil(31/k)-1} wtrim={9.3u-nd*0.3u*k}

* ---------------------------------------------------------- mirror inputs
* Low-voltage cascode diodes. Each diode is half the width of its 31-unit
* output array, so the array gives 2k times ia and Gm = g k at code 31.
* Narrow fingers at about 4 uA/um and L = 0.6u lift the diode Vsg enough
* that its cascode stays saturated with pcas near vdd - 1.7 V at fast_hot.
* The diode is built from fingers of the k-scaled unit plus one trim
* finger, so the ratio holds within 0.8 percent at every k. nd changes
* with k, so its junction areas use the odd-finger formula.
xpda      ia_cas    ia       vdd       vdd    sg13_hv_pmos w={0.3u*k*nd} l=0.6u ng={nd} as={0.3u*k*(0.34u+(nd-1)/2*0.38u)} ad={0.3u*k*(0.34u+(nd-1)/2*0.38u)} ps={2*(0.3u*k*((nd-1)/2+1)+0.34u+(nd-1)/2*0.38u)} pd={2*(0.3u*k*((nd-1)/2+1)+0.34u+(nd-1)/2*0.38u)}
xpta      ia_cas    ia       vdd       vdd    sg13_hv_pmos w={wtrim} l=0.6u ng=1 as={wtrim*0.34u} ad={wtrim*0.34u} ps={2*(wtrim+0.34u)} pd={2*(wtrim+0.34u)}
xpdca     ia        pcas     ia_cas    vdd    sg13_hv_pmos w=18.6u l=1.0u ng=31 as=3.624p ad=3.624p ps=31.28u pd=31.28u
xpdb      ib_cas    ib       vdd       vdd    sg13_hv_pmos w={0.3u*k*nd} l=0.6u ng={nd} as={0.3u*k*(0.34u+(nd-1)/2*0.38u)} ad={0.3u*k*(0.34u+(nd-1)/2*0.38u)} ps={2*(0.3u*k*((nd-1)/2+1)+0.34u+(nd-1)/2*0.38u)} pd={2*(0.3u*k*((nd-1)/2+1)+0.34u+(nd-1)/2*0.38u)}
xptb      ib_cas    ib       vdd       vdd    sg13_hv_pmos w={wtrim} l=0.6u ng=1 as={wtrim*0.34u} ad={wtrim*0.34u} ps={2*(wtrim+0.34u)} pd={2*(wtrim+0.34u)}
xpdcb     ib        pcas     ib_cas    vdd    sg13_hv_pmos w=18.6u l=1.0u ng=31 as=3.624p ad=3.624p ps=31.28u pd=31.28u

* ---------------------------------------------------------- output arrays
* Groups 1 2 4 8 16 of the unit, two fingers per unit. PMOS 0.3u/0.6u
* mirror under a 0.6u/1u cascode, whose Vsg sets the mirror Vsd alike on
* both sides. NMOS sink 0.6u/0.7u under a 0.6u/1u cascode, sized so the
* CMFB diode cascode stays saturated with ncas at 1.33 V at fast_hot.
* outp
xmop0     srcp0     ia       vdd       vdd    sg13_hv_pmos w={0.6u*k} l=0.6u ng=2 as={0.204p*k} ad={0.114p*k} ps={1.2u*k+1.36u} pd={0.6u*k+0.76u}
xmcp0     outp      pcg0     srcp0     vdd    sg13_hv_pmos w={1.2u*k} l=1.0u ng=2 as={0.408p*k} ad={0.228p*k} ps={2.4u*k+1.36u} pd={1.2u*k+0.76u}
xncp0     outp      ncas     snkp0     vss    sg13_hv_nmos w={1.2u*k} l=1.0u ng=2 as={0.408p*k} ad={0.228p*k} ps={2.4u*k+1.36u} pd={1.2u*k+0.76u}
xnop0     snkp0     cmgate   ss0        vss    sg13_hv_nmos w={1.2u*k} l=0.7u ng=2 as={0.408p*k} ad={0.228p*k} ps={2.4u*k+1.36u} pd={1.2u*k+0.76u}
xmop1     srcp1     ia       vdd       vdd    sg13_hv_pmos w={1.2u*k} l=0.6u ng=4 as={0.318p*k} ad={0.228p*k} ps={1.8u*k+2.12u} pd={1.2u*k+1.52u}
xmcp1     outp      pcg1     srcp1     vdd    sg13_hv_pmos w={2.4u*k} l=1.0u ng=4 as={0.636p*k} ad={0.456p*k} ps={3.6u*k+2.12u} pd={2.4u*k+1.52u}
xncp1     outp      ncas     snkp1     vss    sg13_hv_nmos w={2.4u*k} l=1.0u ng=4 as={0.636p*k} ad={0.456p*k} ps={3.6u*k+2.12u} pd={2.4u*k+1.52u}
xnop1     snkp1     cmgate   ss1        vss    sg13_hv_nmos w={2.4u*k} l=0.7u ng=4 as={0.636p*k} ad={0.456p*k} ps={3.6u*k+2.12u} pd={2.4u*k+1.52u}
xmop2     srcp2     ia       vdd       vdd    sg13_hv_pmos w={2.4u*k} l=0.6u ng=8 as={0.546p*k} ad={0.456p*k} ps={3u*k+3.64u} pd={2.4u*k+3.04u}
xmcp2     outp      pcg2     srcp2     vdd    sg13_hv_pmos w={4.8u*k} l=1.0u ng=8 as={1.092p*k} ad={0.912p*k} ps={6u*k+3.64u} pd={4.8u*k+3.04u}
xncp2     outp      ncas     snkp2     vss    sg13_hv_nmos w={4.8u*k} l=1.0u ng=8 as={1.092p*k} ad={0.912p*k} ps={6u*k+3.64u} pd={4.8u*k+3.04u}
xnop2     snkp2     cmgate   ss2        vss    sg13_hv_nmos w={4.8u*k} l=0.7u ng=8 as={1.092p*k} ad={0.912p*k} ps={6u*k+3.64u} pd={4.8u*k+3.04u}
xmop3     srcp3     ia       vdd       vdd    sg13_hv_pmos w={4.8u*k} l=0.6u ng=16 as={1.002p*k} ad={0.912p*k} ps={5.4u*k+6.68u} pd={4.8u*k+6.08u}
xmcp3     outp      pcg3     srcp3     vdd    sg13_hv_pmos w={9.6u*k} l=1.0u ng=16 as={2.004p*k} ad={1.824p*k} ps={10.8u*k+6.68u} pd={9.6u*k+6.08u}
xncp3     outp      ncas     snkp3     vss    sg13_hv_nmos w={9.6u*k} l=1.0u ng=16 as={2.004p*k} ad={1.824p*k} ps={10.8u*k+6.68u} pd={9.6u*k+6.08u}
xnop3     snkp3     cmgate   ss3        vss    sg13_hv_nmos w={9.6u*k} l=0.7u ng=16 as={2.004p*k} ad={1.824p*k} ps={10.8u*k+6.68u} pd={9.6u*k+6.08u}
xmop4     srcp4     ia       vdd       vdd    sg13_hv_pmos w={9.6u*k} l=0.6u ng=32 as={1.914p*k} ad={1.824p*k} ps={10.2u*k+12.76u} pd={9.6u*k+12.16u}
xmcp4     outp      pcg4     srcp4     vdd    sg13_hv_pmos w={19.2u*k} l=1.0u ng=32 as={3.828p*k} ad={3.648p*k} ps={20.4u*k+12.76u} pd={19.2u*k+12.16u}
xncp4     outp      ncas     snkp4     vss    sg13_hv_nmos w={19.2u*k} l=1.0u ng=32 as={3.828p*k} ad={3.648p*k} ps={20.4u*k+12.76u} pd={19.2u*k+12.16u}
xnop4     snkp4     cmgate   ss4        vss    sg13_hv_nmos w={19.2u*k} l=0.7u ng=32 as={3.828p*k} ad={3.648p*k} ps={20.4u*k+12.76u} pd={19.2u*k+12.16u}
* outn
xmon0     srcn0     ib       vdd       vdd    sg13_hv_pmos w={0.6u*k} l=0.6u ng=2 as={0.204p*k} ad={0.114p*k} ps={1.2u*k+1.36u} pd={0.6u*k+0.76u}
xmcn0     outn      pcg0     srcn0     vdd    sg13_hv_pmos w={1.2u*k} l=1.0u ng=2 as={0.408p*k} ad={0.228p*k} ps={2.4u*k+1.36u} pd={1.2u*k+0.76u}
xncn0     outn      ncas     snkn0     vss    sg13_hv_nmos w={1.2u*k} l=1.0u ng=2 as={0.408p*k} ad={0.228p*k} ps={2.4u*k+1.36u} pd={1.2u*k+0.76u}
xnon0     snkn0     cmgate   ss0        vss    sg13_hv_nmos w={1.2u*k} l=0.7u ng=2 as={0.408p*k} ad={0.228p*k} ps={2.4u*k+1.36u} pd={1.2u*k+0.76u}
xmon1     srcn1     ib       vdd       vdd    sg13_hv_pmos w={1.2u*k} l=0.6u ng=4 as={0.318p*k} ad={0.228p*k} ps={1.8u*k+2.12u} pd={1.2u*k+1.52u}
xmcn1     outn      pcg1     srcn1     vdd    sg13_hv_pmos w={2.4u*k} l=1.0u ng=4 as={0.636p*k} ad={0.456p*k} ps={3.6u*k+2.12u} pd={2.4u*k+1.52u}
xncn1     outn      ncas     snkn1     vss    sg13_hv_nmos w={2.4u*k} l=1.0u ng=4 as={0.636p*k} ad={0.456p*k} ps={3.6u*k+2.12u} pd={2.4u*k+1.52u}
xnon1     snkn1     cmgate   ss1        vss    sg13_hv_nmos w={2.4u*k} l=0.7u ng=4 as={0.636p*k} ad={0.456p*k} ps={3.6u*k+2.12u} pd={2.4u*k+1.52u}
xmon2     srcn2     ib       vdd       vdd    sg13_hv_pmos w={2.4u*k} l=0.6u ng=8 as={0.546p*k} ad={0.456p*k} ps={3u*k+3.64u} pd={2.4u*k+3.04u}
xmcn2     outn      pcg2     srcn2     vdd    sg13_hv_pmos w={4.8u*k} l=1.0u ng=8 as={1.092p*k} ad={0.912p*k} ps={6u*k+3.64u} pd={4.8u*k+3.04u}
xncn2     outn      ncas     snkn2     vss    sg13_hv_nmos w={4.8u*k} l=1.0u ng=8 as={1.092p*k} ad={0.912p*k} ps={6u*k+3.64u} pd={4.8u*k+3.04u}
xnon2     snkn2     cmgate   ss2        vss    sg13_hv_nmos w={4.8u*k} l=0.7u ng=8 as={1.092p*k} ad={0.912p*k} ps={6u*k+3.64u} pd={4.8u*k+3.04u}
xmon3     srcn3     ib       vdd       vdd    sg13_hv_pmos w={4.8u*k} l=0.6u ng=16 as={1.002p*k} ad={0.912p*k} ps={5.4u*k+6.68u} pd={4.8u*k+6.08u}
xmcn3     outn      pcg3     srcn3     vdd    sg13_hv_pmos w={9.6u*k} l=1.0u ng=16 as={2.004p*k} ad={1.824p*k} ps={10.8u*k+6.68u} pd={9.6u*k+6.08u}
xncn3     outn      ncas     snkn3     vss    sg13_hv_nmos w={9.6u*k} l=1.0u ng=16 as={2.004p*k} ad={1.824p*k} ps={10.8u*k+6.68u} pd={9.6u*k+6.08u}
xnon3     snkn3     cmgate   ss3        vss    sg13_hv_nmos w={9.6u*k} l=0.7u ng=16 as={2.004p*k} ad={1.824p*k} ps={10.8u*k+6.68u} pd={9.6u*k+6.08u}
xmon4     srcn4     ib       vdd       vdd    sg13_hv_pmos w={9.6u*k} l=0.6u ng=32 as={1.914p*k} ad={1.824p*k} ps={10.2u*k+12.76u} pd={9.6u*k+12.16u}
xmcn4     outn      pcg4     srcn4     vdd    sg13_hv_pmos w={19.2u*k} l=1.0u ng=32 as={3.828p*k} ad={3.648p*k} ps={20.4u*k+12.76u} pd={19.2u*k+12.16u}
xncn4     outn      ncas     snkn4     vss    sg13_hv_nmos w={19.2u*k} l=1.0u ng=32 as={3.828p*k} ad={3.648p*k} ps={20.4u*k+12.76u} pd={19.2u*k+12.16u}
xnon4     snkn4     cmgate   ss4        vss    sg13_hv_nmos w={19.2u*k} l=0.7u ng=32 as={3.828p*k} ad={3.648p*k} ps={20.4u*k+12.76u} pd={19.2u*k+12.16u}

* ---------------------------------------------------------- cascode gate switches
* A PMOS group is on with its cascode gates on pcas, off with them on vdd. pcas
* passes through an NMOS, whose gate drive does not fall with the supply.
xsp0      pcg0      sp0      pcas      vss    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup0      pcg0      sp0      vdd       vdd    sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp1      pcg1      sp1      pcas      vss    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup1      pcg1      sp1      vdd       vdd    sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2      pcg2      sp2      pcas      vss    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup2      pcg2      sp2      vdd       vdd    sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp3      pcg3      sp3      pcas      vss    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup3      pcg3      sp3      vdd       vdd    sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp4      pcg4      sp4      pcas      vss    sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup4      pcg4      sp4      vdd       vdd    sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u


* ---------------------------------------------------------- sink group switches
* The sinks are switched in their source legs, with their cascodes held on ncas.
* Each switch is a quarter of the width that it carries, so every group and the CMFB
* diode (switched by pdp) drop the same few mV and the sink ratio holds.
xss0      ss0       sp0      vss       vss    sg13_hv_nmos w={0.6u*k} l=0.45u ng=1 as={0.204p*k} ad={0.204p*k} ps={1.2u*k+0.68u} pd={1.2u*k+0.68u}
xss1      ss1       sp1      vss       vss    sg13_hv_nmos w={1.2u*k} l=0.45u ng=2 as={0.408p*k} ad={0.408p*k} ps={2.4u*k+1.36u} pd={2.4u*k+1.36u}
xss2      ss2       sp2      vss       vss    sg13_hv_nmos w={2.4u*k} l=0.45u ng=4 as={0.816p*k} ad={0.816p*k} ps={4.8u*k+2.72u} pd={4.8u*k+2.72u}
xss3      ss3       sp3      vss       vss    sg13_hv_nmos w={4.8u*k} l=0.45u ng=8 as={1.63p*k} ad={1.63p*k} ps={9.6u*k+5.44u} pd={9.6u*k+5.44u}
xss4      ss4       sp4      vss       vss    sg13_hv_nmos w={9.6u*k} l=0.45u ng=16 as={3.26p*k} ad={3.26p*k} ps={19.2u*k+10.9u} pd={19.2u*k+10.9u}
xssd      ssd       pdp      vss       vss    sg13_hv_nmos w={4.2u*k} l=0.45u ng=7 as={1.428p*k} ad={1.428p*k} ps={8.4u*k+4.76u} pd={8.4u*k+4.76u}
cw_ss0        ss0        vss 2f
cw_ss1        ss1        vss 2f
cw_ss2        ss2        vss 2f
cw_ss3        ss3        vss 2f
cw_ss4        ss4        vss 2f
cw_ssd        ssd        vss 2f

* ---------------------------------------------------------- CMFB
* Tails and the fixed part are copies of both mirror inputs, so the signal
* cancels and the currents follow the mirror DC over corners and k. The
* fixed part and the diode have the finger density of the outputs and sinks.
* A current error eps I between fixed part and sources, or diode and sinks,
* moves the output CM by eps I / G_cm, so the tails are four fingers: G_cm
* four times that of one finger keeps the CM within about 20 mV of vcm under
* mismatch, and the CM capacitors on node1 and nodeL hold the crossing.
xtpa      tailp     ia       vdd       vdd    sg13_hv_pmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xtna      tailn     ia       vdd       vdd    sg13_hv_pmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xfa       fixa      ia       vdd       vdd    sg13_hv_pmos w={4.2u*k} l=0.6u ng=14 as={0.888p*k} ad={0.798p*k} ps={4.8u*k+5.92u} pd={4.2u*k+5.32u}
xfca      cmgate    pcas     fixa      vdd    sg13_hv_pmos w={8.4u*k} l=1.0u ng=14 as={1.776p*k} ad={1.596p*k} ps={9.6u*k+5.92u} pd={8.4u*k+5.32u}
xtpb      tailp     ib       vdd       vdd    sg13_hv_pmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xtnb      tailn     ib       vdd       vdd    sg13_hv_pmos w=1.2u l=0.6u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
xfb       fixb      ib       vdd       vdd    sg13_hv_pmos w={4.2u*k} l=0.6u ng=14 as={0.888p*k} ad={0.798p*k} ps={4.8u*k+5.92u} pd={4.2u*k+5.32u}
xfcb      cmgate    pcas     fixb      vdd    sg13_hv_pmos w={8.4u*k} l=1.0u ng=14 as={1.776p*k} ad={1.596p*k} ps={9.6u*k+5.92u} pd={8.4u*k+5.32u}
* Pairs of four 1.2u/1u fingers stay linear over +-150 mV at the tails'
* density and keep the loop near 75 MHz at N = 4. Bulk on the own tail for
* headroom at slow_cold.
xcps      cmdump    senp     tailp     tailp  sg13_hv_pmos w=4.8u l=1.0u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xcpr      cmgate    vcm      tailp     tailp  sg13_hv_pmos w=4.8u l=1.0u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xcns      cmdump    senn     tailn     tailn  sg13_hv_pmos w=4.8u l=1.0u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xcnr      cmgate    vcm      tailn     tailn  sg13_hv_pmos w=4.8u l=1.0u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
* The sense-side current is mirrored out of cmgate, so the diode carries
* exactly the fixed part at balance and tail errors do not move the CM. The
* mirror xcl, xcm has 16 fingers for the tails' current at their density.
xcd       cmgate_cas cmgate   ssd        vss    sg13_hv_nmos w={16.8u*k} l=0.7u ng=28 as={3.372p*k} ad={3.192p*k} ps={18u*k+11.24u} pd={16.8u*k+10.64u}
xcdc      cmgate    ncas     cmgate_cas vss    sg13_hv_nmos w={16.8u*k} l=1.0u ng=28 as={3.372p*k} ad={3.192p*k} ps={18u*k+11.24u} pd={16.8u*k+10.64u}
xcl       cmdump    cmdump   vss       vss    sg13_hv_nmos w=9.6u l=0.7u ng=16 as=2.004p ad=1.824p ps=17.48u pd=15.68u
xcm       cmgate    cmdump   vss       vss    sg13_hv_nmos w=9.6u l=0.7u ng=16 as=2.004p ad=1.824p ps=17.48u pd=15.68u

* ---------------------------------------------------------- power-down
xoffa     ia        pdp      vdd       vdd    sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffb     ib        pdp      vdd       vdd    sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffg     cmgate    pdn      vss       vss    sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffd     cmdump    pdn      vss       vss    sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Outputs to vss, so that no filter node floats while powered down and
* wake-up always starts from the same state.
xoffp     outp      pdn      vss       vss    sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffn     outn      pdn      vss       vss    sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------------------------------------------------- mirror lead
* MIM on the diode-side cascode node. It slows that node and returns about
* 1.2 degree of lead at 10 MHz, which leaves the whole unit near -0.6 degree.
* Area grows with k, as the output gate load does.
xcla ia_cas vdd cap_cmim w={sqrt(70+56*(k-1))*1u} l={sqrt(70+56*(k-1))*1u}
xclb ib_cas vdd cap_cmim w={sqrt(70+56*(k-1))*1u} l={sqrt(70+56*(k-1))*1u}
* ---------------------------------------------------------- wire estimates
cw_ia_cas     ia_cas     vss 2f
cw_ib_cas     ib_cas     vss 2f
cw_tailp      tailp      vss 2f
cw_tailn      tailn      vss 2f
cw_fixa       fixa       vss 2f
cw_fixb       fixb       vss 2f
cw_cmgate     cmgate     vss 2f
cw_cmgate_cas cmgate_cas vss 2f
cw_cmdump     cmdump     vss 2f
cw_pcg0       pcg0       vss 2f
cw_pcg1       pcg1       vss 2f
cw_pcg2       pcg2       vss 2f
cw_pcg3       pcg3       vss 2f
cw_pcg4       pcg4       vss 2f
cw_srcp0      srcp0      vss 1f
cw_srcp1      srcp1      vss 1f
cw_srcp2      srcp2      vss 1f
cw_srcp3      srcp3      vss 1f
cw_srcp4      srcp4      vss 1f
cw_srcn0      srcn0      vss 1f
cw_srcn1      srcn1      vss 1f
cw_srcn2      srcn2      vss 1f
cw_srcn3      srcn3      vss 1f
cw_srcn4      srcn4      vss 1f
cw_snkp0      snkp0      vss 1f
cw_snkp1      snkp1      vss 1f
cw_snkp2      snkp2      vss 1f
cw_snkp3      snkp3      vss 1f
cw_snkp4      snkp4      vss 1f
cw_snkn0      snkn0      vss 1f
cw_snkn1      snkn1      vss 1f
cw_snkn2      snkn2      vss 1f
cw_snkn3      snkn3      vss 1f
cw_snkn4      snkn4      vss 1f
* cascode source nodes are shared diffusion, hence 1 fF

.ends ota_out
