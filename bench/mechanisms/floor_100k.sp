floor_100k: numerical floor of thd_100k on a linear rppd and cap_cmim deck
.include ../rig.spice

* same source, same step; a passive low-pass near 10 MHz per leg
vsourcep sourcep vcm dc 0 sin(0 0.1 100k)
vsourcen sourcen vcm dc 0 sin(0 -0.1 100k)
vcommon vcm 0 {vdd/2}
xrp inp outp 0 rppd w=1u l=48u b=0
xrn inn outn 0 rppd w=1u l=48u b=0
xcp outp 0 cap_cmim w=28u l=28u
xcn outn 0 cap_cmim w=28u l=28u

.save v(outp) v(outn)

.control
tran 10n 22u 0 10n
let out = v(outp) - v(outn)
wrdata thd.txt out
.endc
.end
