model cap: one cap_cmim of the ladder at the corner
.include header.spice
.include cells.spice
.include params.spice

vdrive top 0 dc 0 ac 1
xcap top 0 cap_cmim w={width} l={length}

.control
ac lin 1 1meg 1meg
let farad = imag(-vdrive#branch) / (2 * pi * 1e6)
echo "capacitance = $&farad"
.endc
.end
