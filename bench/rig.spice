* ==========================================================
* rig.spice  Supply and source legs shared by the benches
* ==========================================================

* supply, 1 ohm in series
vsupply vsupply 0 {vdd}
rsupply vsupply vdd 1

* source impedance, 500 ohm in each leg
rsourcep sourcep inp 500
rsourcen sourcen inn 500
