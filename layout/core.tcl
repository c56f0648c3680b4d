# ==========================================================
# core.tcl  Drawn core: input stage and master replica
# ==========================================================

# ---------------------------------------------------------
# Sizes
# ---------------------------------------------------------
# Total width, length and fingers as in ffgm_in.spice and
# gm_replica.spice. Each finger is drawn as a device of its own.
array set size {
    pair    {nmos  6    2     2}
    tail    {nmos  16   1     4}
    qtail   {nmos  4    1     1}
    qgate   {nmos  3    2     1}
    return  {nmos  1    0.45  1}
    sink    {nmos  3    2     2}
    source  {pmos  4    2     2}
    diode   {pmos  2    2     1}
    step    {pmos  6    2     2}
    switch  {pmos  1    0.4   1}
}
set rppd_w 1
set rppd_l 48.4
set cc_w   3.1
set cc_l   3.1

# ---------------------------------------------------------
# Grid
# ---------------------------------------------------------
# Finger diffusions stay within 0.54 um so that their ThickGateOx
# merges into one shape.
set gap    0.4
set pitch  0.8
set wire   0.3
set rpitch [expr {$rppd_w + 1.0}]
set spine  1.0
set out    build/layout

# ---------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------
proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y {side 0.3}} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc extent {cell layers} {
    load $cell
    select top cell
    box values {*}[select bbox]
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return $found
}

proc place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

# A track holds one net across a zone; taps are added as x positions.
# A net named "-" leaves its track empty.
proc zone {name y nets} {
    global track taps pitch wire
    set index 0
    foreach net $nets {
        set track($name,$net) [expr {$y + $wire / 2.0 + $index * $pitch}]
        set taps($name,$net) {}
        incr index
    }
    return [expr {$y + [llength $nets] * $pitch}]
}

proc tap {name net x} {
    global track taps
    lappend taps($name,$net) $x
    square via2 $x $track($name,$net)
    return $track($name,$net)
}

# every net that the slots use must have a track in the order given
proc check {name order slots positions} {
    foreach slot $slots {
        foreach position $positions {
            if {[lindex $slot $position] ni $order} {
                error "$name has no track for [lindex $slot $position]"
            }
        }
    }
}

# ---------------------------------------------------------
# Device cells
# ---------------------------------------------------------
foreach group [array names size] {
    lassign $size($group) type w l fingers
    set cell [magic::gencell_makecell sg13g2::sg13_hv_$type w [expr {double($w) / $fingers}] \
        l $l nf 1 topc 0 botc 1 guard 0 doports 0]
    set diffusion hv[string index $type 0]diff
    lassign [extent $cell "hv$type,$diffusion,${diffusion}c"] - bottom half top
    lassign [extent $cell ${diffusion}c] - - contact -
    lassign [extent $cell polycont] - gate_low - gate_high
    set device($group) [dict create cell $cell half $half bottom $bottom top $top \
        column [expr {$contact - 0.08}] gate [expr {($gate_low + $gate_high) / 2.0}]]
}

set resistor [magic::gencell_makecell sg13g2::rppd w $rppd_w l $rppd_l bar 0 guard 0 doports 0]
lassign [extent $resistor metal2] - - - head_top
set head [expr {$head_top - 0.185}]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w $cc_w l $cc_l doports 0]
lassign [extent $capacitor metal5] - - plate -
lassign [extent $capacitor mimcap] - - mim -
lassign [extent $capacitor mimcc] - - contact -

cellname create core
load core

# ---------------------------------------------------------
# Common-centroid finger order
# ---------------------------------------------------------
# Each unit is {group drain gate source} with its group's fingers. Half
# of every unit's fingers are dealt round-robin from the middle of the
# row outward, so the units listed first sit innermost; the left half
# is mirrored to the right with drain and source swapped, and an odd
# finger sits in the middle.
proc centroid {units} {
    global size
    set inner {}
    set middle {}
    set left {}
    foreach unit $units {
        set fingers [lindex $size([lindex $unit 0]) 3]
        lappend left [expr {$fingers / 2}]
        if {$fingers % 2} {lappend middle $unit}
    }
    while {[tcl::mathop::+ {*}$left] > 0} {
        foreach unit $units index [lsearch -all $units *] {
            if {[lindex $left $index] > 0} {
                lappend inner $unit
                lset left $index [expr {[lindex $left $index] - 1}]
            }
        }
    }
    set mirrored {}
    foreach slot $inner {
        lassign $slot group drain gate source
        lappend mirrored [list $group $source $gate $drain]
    }
    return [concat [lreverse $inner] $middle $mirrored]
}

# ---------------------------------------------------------
# Transistor row
# ---------------------------------------------------------
proc width {slots} {
    global device gap
    set total [expr {$gap * ([llength $slots] - 1)}]
    foreach slot $slots {
        set total [expr {$total + 2 * [dict get $device([lindex $slot 0]) half]}]
    }
    return $total
}

# Gates go down to the gate zone, drain and source up to the drain
# zone, each on its own net's metal3 track. Returns the row's left and
# right ends, its middle height and the top of its drain zone.
proc row {name x y gates drains slots} {
    global device gap pitch wire
    check $name.gate $gates $slots 2
    check $name.drain $drains $slots {1 3}
    set base [expr {[zone $name.gate $y $gates] + 0.8}]

    set span [width $slots]
    set left [expr {$x - $span / 2.0}]
    set highest 0
    foreach slot $slots {
        set highest [expr {max($highest, [dict get $device([lindex $slot 0]) top] - [dict get $device([lindex $slot 0]) bottom])}]
    }
    set ceiling [expr {$base + $highest + 0.6}]
    zone $name.drain $ceiling $drains

    foreach slot $slots {
        lassign $slot group drain gate source
        set part $device($group)
        set centre [expr {$left + [dict get $part half]}]
        set origin [expr {$base - [dict get $part bottom]}]
        place [dict get $part cell] $centre $origin

        set strip [expr {$origin + [dict get $part gate]}]
        set level [tap $name.gate $gate $centre]
        rect metal2 [expr {$centre - 0.1}] [expr {$level - $wire / 2}] [expr {$centre + 0.1}] $strip
        set column [dict get $part column]
        foreach net [list $drain $source] offset [list -$column $column] {
            set level [tap $name.drain $net [expr {$centre + $offset}]]
            rect metal2 [expr {$centre + $offset - 0.1}] [expr {$origin + [dict get $part top] - 0.4}] \
                [expr {$centre + $offset + 0.1}] [expr {$level + $wire / 2}]
        }
        set left [expr {$centre + [dict get $part half] + $gap}]
    }
    return [list [expr {$x - $span / 2.0}] [expr {$x + $span / 2.0}] [expr {$base + $highest / 2.0}] \
        [expr {$ceiling + [llength $drains] * $pitch}]]
}

# ---------------------------------------------------------
# Guard rings and via stacks
# ---------------------------------------------------------
proc band {kind x1 y1 x2 y2} {
    rect hv${kind}sd [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect hv${kind}sc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
}

proc ring {kind x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        band $kind $a $b $c $d
    }
}

proc stack {x y} {
    square metal2 $x $y 0.4
    square metal3 $x $y 0.4
    foreach layer {via1 via2 via3} {square $layer $x $y}
}

# ---------------------------------------------------------
# Rows
# ---------------------------------------------------------
# G2 and the error pairs fed by Rref innermost, to keep ra and rb short
set stage_pairs [centroid {
    {pair  ra inp   s2}
    {pair  rb inn   s2}
    {pair  ia inp   s1}
    {pair  ib inn   s1}
    {tail  s1 ntail vss}
    {tail  s2 ntail vss}
}]
set error_pairs [centroid {
    {pair  ia ra    s4}
    {pair  ib rb    s3}
    {pair  ia inp   s3}
    {pair  ib inn   s4}
    {tail  s3 ntail vss}
    {tail  s4 ntail vss}
}]
set replica_pair [centroid {
    {pair  nb  na    cs}
    {pair  vfb nb    cs}
    {tail  cs  ntail vss}
}]
set stage_sources [centroid {
    {source ra  pg  vdd}
    {source rb  pg  vdd}
    {diode  pg  pg  vdd}
}]
set replica_sources [centroid {
    {source nb  rpg vdd}
    {source vfb rpg vdd}
    {diode  rpg rpg vdd}
}]

set tied_n {vss vss vss}
set tied_p {vdd vdd vdd}
set n1 [concat [list "tail $tied_n"] $stage_pairs [list "tail $tied_n"]]
set n2 [concat [list "tail $tied_n"] $error_pairs [list "tail $tied_n" {qtail nr ntail vss} {qgate pg vcm nr} "qgate $tied_n"]]
set n3 [concat [list "qtail $tied_n" {qtail rnr ntail vss} {qgate rpg vcm rnr} "tail $tied_n"] $replica_pair \
    [list "tail $tied_n" {return vcm pdp ns7} {sink ns7 nbias vss} {sink ns7 nbias vss} "sink $tied_n"]]
set ps [concat [list "source $tied_p"] $stage_sources [list "source $tied_p"]]
set pr [concat [list "source $tied_p"] $replica_sources [list {step ns6 pbias vdd} {step ns6 pbias vdd} {switch vref pdn ns6} "step $tied_p"]]

# Tracks from the devices outward. Each of ra and rb, the loaded ends
# of the reference resistors, has an empty track on either side, since
# their wiring capacitance sets how well the error pairs cancel. The
# replica's nodes na, nb and vfb have a quiet net between them where
# their tracks run long.
set order(n1.gate)  {inp vss ntail inn}
set order(n1.drain) {ia s1 - ra - vss - rb - s2 ib}
set order(n2.gate)  {inp - ra - vss ntail vcm - rb - inn}
set order(n2.drain) {ia s3 vss nr pg s4 ib}
set order(n3.gate)  {na vss nb ntail vcm pdp nbias}
set order(n3.drain) {nb cs vfb vss rnr rpg vcm ns7}
set order(ps.gate)  {pg vdd}
set order(ps.drain) {ra - vdd - rb - pg}
set order(pr.gate)  {rpg vdd pbias pdn}
set order(pr.drain) {nb vdd vfb rpg ns6 vref}

# Resistor array: the nets at the lower and upper end of each stripe,
# from left to right. The dummies (vss) go to the array's guard ring at
# both ends.
set stripes {
    {vss  vss}  {nb   n1a}  {vfb  n1e}  {vref n3}   {na   n2}
    {n1a  n1b}  {n1e  n1f}  {ra   vcm}  {rb   vcm}  {n1f  n1g}
    {n1b  n1c}  {n2   nb}   {n3   na}   {n1g  vcm}  {n1c  vcm}  {vss  vss}
}
set order(array.near) {n1a n1b n1c n1e n1f n1g n2 na n3 nb vref vfb ra rb}
set order(array.far)  {n1a n1b n1c n1e n1f n1g n2 n3 na vcm nb}
check array.near [concat $order(array.near) vss] $stripes 0
check array.far [concat $order(array.far) vss] $stripes 1

# ---------------------------------------------------------
# Floorplan, bottom to top
# ---------------------------------------------------------
# The array sits on top, over the stage's rows, so that ra and rb drop
# from Rref to the drains of G2 and the gates of the error pairs. The G1
# and G2 row lies right under the error pairs' row, and the replica's
# rows lie below both.
set array_left  0
set array_right [expr {$array_left + ([llength $stripes] - 1) * $rpitch}]

# Spine lanes: ra and rb right under their own stripes, and the capacitor
# nets spaced for the MIM connections. The string's returns run over the
# array to the right of the last lane.
array set lane {
    ia 0  vdd 1  pg 2  vcm 3  na 4  vref 5  nb 6  rpg 7  inp 8
    ib 10  vss 11  ra 12  ntail 13  rb 14  vfb 16  inn 18
}
set origin [expr {$array_left + [lsearch -index 0 $stripes ra] * $rpitch - $lane(ra) * $spine}]
set middle [expr {$origin + $lane(ra) * $spine}]
set last [tcl::mathfunc::max {*}[lmap {net number} [array get lane] {set number}]]
set spines [list [expr {$origin - 0.5}] [expr {$origin + $last * $spine + 0.5}]]

set widest [expr {max([width $n1], [width $n2], [width $n3]) / 2.0 + 1.2}]
set left_edge  [expr {min($middle - $widest, [lindex $spines 0] - 1.2)}]
set right_edge [expr {max($middle + $widest, [lindex $spines 1] + 1.2)}]

# a PMOS row in its own n-well, wide enough for the spines to cross its ring
proc well_row {name y slots} {
    global middle order edge spines
    set low [expr {$y + 0.9}]
    lassign [row $name $middle [expr {$low + 1.0}] $order($name.gate) $order($name.drain) $slots] left right - top
    set high [expr {$top + 0.6}]
    set edge($name) [list [expr {min($left, [lindex $spines 0]) - 1.2}] [expr {max($right, [lindex $spines 1]) + 1.2}]]
    lassign $edge($name) x1 x2
    ring n $x1 $low $x2 $high
    rect nwell [expr {$x1 - 0.9}] $y [expr {$x2 + 0.9}] [expr {$high + 0.9}]
    return [list $low $high [expr {$high + 0.9}]]
}

lassign [well_row pr 0 $pr] pring_low pring_high y
set nring_low [expr {$y + 2.0}]
set y [expr {$nring_low + 1.0}]
set edge(n3) [list $left_edge $right_edge]
foreach name {n3 n1 n2} {
    lassign [row $name $middle $y $order($name.gate) $order($name.drain) [set $name]] - - middle_of($name) y
    if {$name ne "n2"} {
        band p $left_edge [expr {$y + 0.6}] $right_edge [expr {$y + 0.6}]
        set y [expr {$y + 1.2}]
    }
    set y [expr {$y + 0.4}]
}
set nring_high [expr {$y + 0.6}]
ring p $left_edge $nring_low $right_edge $nring_high
lassign [well_row ps [expr {$nring_high + 2.0}] $ps] sring_low sring_high y

set y [zone array.near [expr {$y + 1.6}] $order(array.near)]
set aring_low  [expr {$y + 1.0}]
set centre_y   [expr {$aring_low + 1.6 + $rppd_l / 2.0}]
set aring_high [expr {$centre_y + $rppd_l / 2.0 + 1.6}]
zone array.far [expr {$aring_high + 1.0}] $order(array.far)

# ---------------------------------------------------------
# Resistor array
# ---------------------------------------------------------
# One rppd unit per stripe, all drawn the same way up, so every unit
# carries its current from its lower net to its upper net.
set index 0
foreach stripe $stripes {
    lassign $stripe lower upper
    set x [expr {$array_left + $index * $rpitch}]
    place $resistor $x $centre_y
    if {$lower eq "vss"} {
        square via1 $x $aring_low
        set level $aring_low
    } else {
        set level [tap array.near $lower $x]
    }
    rect metal2 [expr {$x - 0.15}] [expr {$level - $wire / 2}] [expr {$x + 0.15}] [expr {$centre_y - $head}]
    if {$upper eq "vss"} {
        square via1 $x $aring_high
        set level $aring_high
    } else {
        set level [tap array.far $upper $x]
    }
    rect metal2 [expr {$x - 0.15}] [expr {$centre_y + $head}] [expr {$x + 0.15}] [expr {$level + $wire / 2}]
    incr index
}
ring p [expr {$array_left - 1.6}] $aring_low [expr {$array_right + 1.6}] $aring_high

# ---------------------------------------------------------
# Spines
# ---------------------------------------------------------
# Vertical metal4, one per net, joined to every track of that net.
proc spine {net x zones} {
    global track taps
    set levels {}
    foreach name $zones {
        lappend taps($name,$net) $x
        square via3 $x $track($name,$net)
        lappend levels $track($name,$net)
    }
    return $levels
}

set index 0
foreach net {n1a n1b n1c n1e n1f n1g n2 n3} {
    set x [expr {$origin + ($last + 1.5 + $index) * $spine}]
    set levels [spine $net $x {array.near array.far}]
    rect metal4 [expr {$x - 0.15}] [expr {[lindex $levels 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $levels 1] + 0.15}]
    incr index
}

array set reach {
    vss   {n3.gate n3.drain n1.gate n1.drain n2.gate n2.drain}
    vdd   {pr.gate pr.drain ps.gate ps.drain}
    ntail {n3.gate n1.gate n2.gate}
    inp   {n1.gate n2.gate}
    inn   {n1.gate n2.gate}
    ia    {n1.drain n2.drain}
    ib    {n1.drain n2.drain}
    ra    {n1.drain n2.gate ps.drain array.near}
    rb    {n1.drain n2.gate ps.drain array.near}
    vcm   {n3.gate n3.drain n2.gate array.far}
    pg    {n2.drain ps.gate ps.drain}
    rpg   {pr.gate pr.drain n3.drain}
    na    {n3.gate array.near array.far}
    nb    {pr.drain n3.gate n3.drain array.near array.far}
    vfb   {pr.drain n3.drain array.near}
    vref  {pr.drain array.near}
}
foreach net [array names reach] {
    set at($net) [expr {$origin + $lane($net) * $spine}]
    set levels [lsort -real [spine $net $at($net) $reach($net)]]
    set span($net) [list [lindex $levels 0] [lindex $levels end]]
}

# substrate and well ties
foreach level [list $nring_low $nring_high $aring_low] {
    stack $at(vss) $level
}
set span(vss) [list $nring_low $aring_low]
stack $at(vdd) $pring_low
stack $at(vdd) $sring_high
set span(vdd) [list $pring_low $sring_high]

# ---------------------------------------------------------
# Compensation capacitors
# ---------------------------------------------------------
# Both sit over the error pairs' row. The bottom plate (output side) takes
# a metal5 tab to its spine, with via4 0.81 um clear of the MIM; the top
# plate (input side) leaves on TopMetal1 for a TopVia1 1.12 um clear of
# the MIM contact.
set cap_y $middle_of(n2)
foreach {bottom top} {ia inp ib inn} {
    set centre [expr {$at($bottom) + 0.15 + 0.85 + $mim}]
    if {$at($top) - 0.81 < $centre + $contact + 1.12} {error "Cc is too wide for the spine lanes"}
    place $capacitor $centre $cap_y
    rect metal5 [expr {$at($bottom) - 0.3}] [expr {$cap_y - 0.3}] [expr {$centre - $plate + 0.15}] [expr {$cap_y + 0.3}]
    square via4 $at($bottom) $cap_y
    rect metal6 $centre [expr {$cap_y - 0.82}] [expr {$at($top) + 0.25}] [expr {$cap_y + 0.82}]
    rect metal5 [expr {$at($top) - 0.9}] [expr {$cap_y - 0.4}] [expr {$at($top) + 0.3}] [expr {$cap_y + 0.4}]
    square via5 [expr {$at($top) - 0.5}] $cap_y 0.62
    square via4 $at($top) $cap_y
    lset span($bottom) 1 [expr {max([lindex $span($bottom) 1], $cap_y)}]
    lset span($top) 1 [expr {max([lindex $span($top) 1], $cap_y)}]
}

foreach net [array names reach] {
    lassign $span($net) low high
    rect metal4 [expr {$at($net) - 0.15}] [expr {$low - 0.15}] [expr {$at($net) + 0.15}] [expr {$high + 0.15}]
}

# ---------------------------------------------------------
# Tracks
# ---------------------------------------------------------
# bias and power-down inputs leave on their tracks at the ring's right side
foreach {net name} {nbias n3 pdp n3 pbias pr pdn pr} {
    lappend taps($name.gate,$net) [expr {[lindex $edge($name) 1] - 0.6}]
}
# a track is at least 0.6 um long, for the metal3 minimum area
foreach key [array names taps] {
    set xs [lsort -real $taps($key)]
    if {![llength $xs]} continue
    set level $track($key)
    set low [expr {min([lindex $xs 0] - 0.15, ([lindex $xs 0] + [lindex $xs end]) / 2.0 - 0.3)}]
    set high [expr {max([lindex $xs end] + 0.15, $low + 0.6)}]
    rect metal3 $low [expr {$level - 0.15}] $high [expr {$level + 0.15}]
}

# ---------------------------------------------------------
# Ports
# ---------------------------------------------------------
foreach net {vdd vss inp inn ia ib ntail vcm vfb vref} {
    set level [expr {[lindex $span($net) 0] + 0.2}]
    box values [snap [expr {$at($net) - 0.1}]] [snap $level] [snap [expr {$at($net) + 0.1}]] [snap [expr {$level + 0.1}]]
    label $net c metal4
}

foreach {net name} {nbias n3 pdp n3 pbias pr pdn pr} {
    set level $track($name.gate,$net)
    set end [expr {[lindex $edge($name) 1] - 0.6}]
    box values [snap [expr {$end - 0.1}]] [snap [expr {$level - 0.05}]] [snap $end] [snap [expr {$level + 0.05}]]
    label $net c metal3
}

# ---------------------------------------------------------
# Output
# ---------------------------------------------------------
file mkdir $out
select top cell
gds write $out/core.gds
quit -noprompt
