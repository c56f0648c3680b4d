* ==========================================================
* code_drv.spice  code switch and power-down line drivers
* ==========================================================
.subckt code_drv vdd vss pd c0 c1 c2 c3 c4 pdn pdp
+ sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4

* Line drivers of 2u/5u give about 2 ns edges into 0.5 pF at slow_cold.
* A line sees about 25 fF of switch gates in eight ota_out cells, the rest
* is routing.

* ---------------------------------------------------------- bit 0
xni0     cb0     c0      vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpi0     cb0     c0      vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnp0     sp0     cb0     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp0     sp0     cb0     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnr0     ct0     cb0     vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr0     ct0     cb0     vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xns0     sn0     ct0     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps0     sn0     ct0     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---------------------------------------------------------- bit 1
xni1     cb1     c1      vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpi1     cb1     c1      vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnp1     sp1     cb1     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp1     sp1     cb1     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnr1     ct1     cb1     vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr1     ct1     cb1     vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xns1     sn1     ct1     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps1     sn1     ct1     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---------------------------------------------------------- bit 2
xni2     cb2     c2      vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpi2     cb2     c2      vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnp2     sp2     cb2     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp2     sp2     cb2     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnr2     ct2     cb2     vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr2     ct2     cb2     vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xns2     sn2     ct2     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps2     sn2     ct2     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---------------------------------------------------------- bit 3
xni3     cb3     c3      vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpi3     cb3     c3      vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnp3     sp3     cb3     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp3     sp3     cb3     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnr3     ct3     cb3     vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr3     ct3     cb3     vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xns3     sn3     ct3     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps3     sn3     ct3     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---------------------------------------------------------- bit 4
xni4     cb4     c4      vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpi4     cb4     c4      vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnp4     sp4     cb4     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpp4     sp4     cb4     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xnr4     ct4     cb4     vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpr4     ct4     cb4     vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xns4     sn4     ct4     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xps4     sn4     ct4     vdd     vdd  sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ---------------------------------------------------------- code zero detect
* NAND of the inverted bits, low only at code 0
xnz0     z0      cb0     vss     vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnz1     z1      cb1     z0      vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnz2     z2      cb2     z1      vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnz3     z3      cb3     z2      vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnz4     nz      cb4     z3      vss  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpz0     nz      cb0     vdd     vdd  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpz1     nz      cb1     vdd     vdd  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpz2     nz      cb2     vdd     vdd  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpz3     nz      cb3     vdd     vdd  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpz4     nz      cb4     vdd     vdd  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------- power-down
* pdn is pd or code 0. The 4u/10u drivers take about 1 pF of power-down gates.
xnd      pdb     pd      vss     vss  sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpd      pdb     pd      vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnq0     q       pdb     q0      vss  sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnq1     q0      nz      vss     vss  sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpq0     q       pdb     vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpq1     q       nz      vdd     vdd  sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnr      r       q       vss     vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr      r       q       vdd     vdd  sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnq2     q2      r       vss     vss  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq2     q2      r       vdd     vdd  sg13_hv_pmos w=2.5u l=0.4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xnpdn    pdn     r       vss     vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xppdn    pdn     r       vdd     vdd  sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xnpdp    pdp     q2      vss     vss  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xppdp    pdp     q2      vdd     vdd  sg13_hv_pmos w=10u l=0.4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ---------------------------------------------------------- wire estimates
cw_cb0   cb0   vss 2f
cw_cb1   cb1   vss 2f
cw_cb2   cb2   vss 2f
cw_cb3   cb3   vss 2f
cw_cb4   cb4   vss 2f
cw_ct0   ct0   vss 2f
cw_ct1   ct1   vss 2f
cw_ct2   ct2   vss 2f
cw_ct3   ct3   vss 2f
cw_ct4   ct4   vss 2f
cw_z0    z0    vss 2f
cw_z1    z1    vss 2f
cw_z2    z2    vss 2f
cw_z3    z3    vss 2f
cw_nz    nz    vss 2f
cw_pdb   pdb   vss 2f
cw_q     q     vss 2f
cw_q0    q0    vss 2f
cw_r     r     vss 2f
cw_q2    q2    vss 2f

.ends code_drv
