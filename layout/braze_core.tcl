random seed 1
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load braze_core -silent
select top cell
snap internal

source [file join [file dirname [info script]] draw.tcl]

# DEVICES

set finger [device sg13_hv_pmos w 4 l 8 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set cascode [device sg13_hv_pmos w 8 l 2 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set quarter [device sg13_hv_pmos w 2 l 8 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set weak [device sg13_hv_pmos w 1 l 20 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
set sink [device sg13_hv_nmos w 2 l 10 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
# lvs sums the lengths of series strips, while the schematic's strings add
# 0.2757 um for each inner pair of heads, so the unit is drawn 17.62 um long
# rather than 17.5 um to bring every string within 1%.
set strip_length 17.62
set strip [device rppd w 0.5 l $strip_length bar 0 guard 0]

# FLOORPLAN
# From the bottom: the resistor row centred on row_y with its link tracks,
# the metal4 buses, then the cascode row with the bias legs under it and the
# npn array to its right, and the mirror row on top with its drain tracks
# above it. The 5 pF capacitor lies over the left half on metal5 and
# TopMetal1.

set row_y 14.1
set head [expr {$strip_length / 2.0 + 0.385}]
proc strip_x {n} {return [expr {2.0 + 0.98 * $n}]}
proc track_y {side k} {
    global row_y head
    return [expr {$row_y + $side * ($head + 0.55 + 0.9 * ($k - 1))}]
}

array set bus {q1 26.4 x 27.8 y 29.2 vref 30.6 vss 32.0}
set bus_left 0.5
set bus_right 133.5

set tie_y 33.2
set bias_y 36.9
set vcp_y 40.5
set cascode_y 45.4
set well_tie_y 50.5
set mirror_y 59.9
set vg_y 68.5
set rail_y 70.6

# BUSES
foreach net {q1 x y vref vss} {
    hwire metal4 $bus($net) $bus_left $bus_right 0.6
}

# RESISTOR ARRAY
# Units of R2A (a) and R2B (b) alternate over each outer half, R3 (c) and R1
# (r) sit in the middle, and the right half mirrors the left, so every
# resistor has its centroid at the array centre.

set units(a) {}
set units(b) {}
for {set n 1} {$n <= 54} {incr n} {
    if {$n % 2} {lappend units(a) $n} else {lappend units(b) $n}
}
set right_a {}
set right_b {}
for {set n 77} {$n <= 130} {incr n} {
    if {$n % 2} {lappend right_b $n} else {lappend right_a $n}
}
set units(c) {55 56 57 58 59 60 61 62 63}
set units(r) {64 65}
set right(a) $right_a
set right(b) $right_b
set right(c) {68 69 70 71 72 73 74 75 76}
set right(r) {66 67}

# The generator's metal2 head pads are under the minimum area, so each is widened
for {set n 0} {$n <= 131} {incr n} {
    set x [strip_x $n]
    place $strip XR$n $x $row_y
    foreach side {-1 1} {
        set y1 [expr {$row_y + $side * ($head - 0.33)}]
        set y2 [expr {$row_y + $side * ($head + 0.04)}]
        rect metal2 [expr {$x - 0.23}] [expr {min($y1, $y2)}] [expr {$x + 0.23}] [expr {max($y1, $y2)}]
    }
}

# Metal1 riser from a strip head to a link track and its via
proc riser {n side k} {
    global row_y head
    set x [strip_x $n]
    set y [track_y $side $k]
    vwire metal1 $x [expr {$row_y + $side * $head}] $y 0.3
    square via1 $x $y 0.2
}

proc link {a b side k} {
    riser $a $side $k
    riser $b $side $k
    hwire metal2 [track_y $side $k] [strip_x $a] [strip_x $b]
}

array set track {a 1 b 2 c 1 r 1}
array set cross {a 5 b 4 c 3 r 1}
foreach name {a b c r} {
    set order [concat $units($name) $right($name)]
    set last_left [lindex $units($name) end]
    set side 1
    for {set i 0} {$i < [llength $order] - 1} {incr i} {
        set side [expr {-$side}]
        set from [lindex $order $i]
        set k $track($name)
        if {$from == $last_left} {set k $cross($name)}
        link $from [lindex $order [expr {$i + 1}]] $side $k
    }
}

# Strip terminals rise on metal1 to their bus
proc terminal {n net} {
    global row_y head bus
    set x [strip_x $n]
    vwire metal1 $x [expr {$row_y + $head}] $bus($net) 0.3
    stack $x $bus($net) 1 4
}

terminal 1 x
terminal 64 x
terminal 2 y
terminal 55 vref
terminal 129 vref
terminal 130 vref
terminal 76 vss
terminal 67 q1

# End dummies are shorted round their outer side and tied to vss
foreach {n outer} {0 -1.1 131 1.1} {
    set x [strip_x $n]
    set xo [expr {$x + $outer}]
    vwire metal1 $xo [expr {$row_y - $head}] [expr {$row_y + $head}] 0.3
    hwire metal1 [expr {$row_y - $head + 0.145}] $x $xo 0.29
    hwire metal1 [expr {$row_y + $head - 0.145}] $x $xo 0.29
    terminal $n vss
}

# MIRROR ROW
# Every mirror is two 4 um fingers placed symmetrically about the centre of
# one row, with a dummy at each end. Sources are on the left of each finger,
# drains rise to one metal2 track for each leg above the row, and the track
# drops to the cascode's source.

set fingers {dummy 5 3 1 2 4 6 6 4 2 1 3 5 dummy}
set cascodes {dummy 5 3 1 2 4 6 dummy}
set first_cascode 2
array set drain_track {6 0 4 1 2 2 1 3 3 4 5 5}
array set output {5 ibn 3 vref 1 x 2 y 4 vref 6 iptat}
proc finger_x {k} {return [expr {5.5 + 9.4 * $k}]}
proc cascode_x {k} {return [expr {5.5 + 9.4 * $k + 10.08}]}
proc md_track_y {leg} {
    global mirror_y drain_track
    return [expr {$mirror_y + 3.0 + 0.9 * $drain_track($leg)}]
}

set k 0
foreach leg $fingers {
    set xf [finger_x $k]
    set xs [expr {$xf - 4.19}]
    set xd [expr {$xf + 4.19}]
    set tap [expr {$mirror_y + 0.8}]
    if {$leg eq "dummy"} {
        place $finger XMD$k $xf $mirror_y
        tie_device $xf $mirror_y 4 8
    } else {
        place $finger XM${leg}_$k $xf $mirror_y
        rect metal1 [expr {$xf - 1}] [expr {$mirror_y + 2.115}] [expr {$xf + 1}] [expr {$vg_y + 0.35}]
        square via1 $xf $vg_y 0.2
        stack $xd $tap 1 3
        vwire metal3 $xd $tap [md_track_y $leg]
        square via2 $xd [md_track_y $leg] 0.2
        lappend track_ends($leg) $xd
    }
    stack $xs $tap 1 3
    vwire metal3 $xs $tap $rail_y
    incr k
}
hwire metal2 $vg_y [finger_x 1] [finger_x 12]

# CASCODE ROW
set k $first_cascode
foreach leg $cascodes {
    set xc [cascode_x $k]
    if {$leg eq "dummy"} {
        place $cascode XMCD$k $xc $cascode_y
        tie_device $xc $cascode_y 8 2
        rect metal1 [expr {$xc - 1.34}] [expr {$cascode_y + 4.0}] [expr {$xc + 1.34}] $well_tie_y
    } else {
        place $cascode XMC$leg $xc $cascode_y
        rect metal1 [expr {$xc - 0.94}] [expr {$vcp_y - 0.35}] [expr {$xc + 0.94}] [expr {$cascode_y - 4.115}]
        square via1 $xc $vcp_y 0.2

        # drain track down to the cascode source
        set xs [expr {$xc - 1.19}]
        set md_y [md_track_y $leg]
        lappend track_ends($leg) $xs
        stack $xs [expr {$cascode_y + 2}] 1 3
        vwire metal3 $xs [expr {$cascode_y + 2}] $md_y
        square via2 $xs $md_y 0.2
        hwire metal2 $md_y [tcl::mathfunc::min {*}$track_ends($leg)] [tcl::mathfunc::max {*}$track_ends($leg)]

        # cascode drain down to its bus, or a labelled stub
        set xo [expr {$xc + 1.19}]
        set net $output($leg)
        stack $xo [expr {$cascode_y - 2}] 1 3
        if {[info exists bus($net)]} {
            vwire metal3 $xo [expr {$cascode_y - 2}] $bus($net)
            square via3 $xo $bus($net) 0.2
        } else {
            vwire metal3 $xo [expr {$cascode_y - 2}] [expr {$cascode_y - 3}]
            port_label $net metal3 $xo [expr {$cascode_y - 3}]
        }
    }
    incr k
}

# BIAS LEGS
# MB1 and MB4 sit in the well under the left end of the cascode row, MB3 and
# MB2 outside it to their right.

set mb1_x [finger_x 1]
set mb4_x 33.0
set mb3_x 55.0
set mb2_x 69.0
place $quarter XMB1 $mb1_x $bias_y
place $weak XMB4 $mb4_x $bias_y
place $sink XMB3 $mb3_x $bias_y
place $sink XMB2 $mb2_x $bias_y

# MB1 gate rises to the vg line at the gate via of the finger above it
rect metal1 [expr {$mb1_x - 1}] [expr {$bias_y + 1.115}] [expr {$mb1_x + 1}] [expr {$bias_y + 1.9}]
stack $mb1_x [expr {$bias_y + 1.65}] 1 3
vwire metal3 $mb1_x [expr {$bias_y + 1.65}] $vg_y
square via2 $mb1_x $vg_y 0.2
stack [expr {$mb1_x - 4.19}] $bias_y 1 3
vwire metal3 [expr {$mb1_x - 4.19}] $bias_y $rail_y

# MB4 is a diode into vcp, its source on the well tie
rect metal1 [expr {$mb4_x - 1}] [expr {$bias_y + 0.615}] [expr {$mb4_x + 1}] [expr {$vcp_y + 0.35}]
square via1 $mb4_x $vcp_y 0.2
rect metal1 [expr {$mb4_x + 9.94}] [expr {$bias_y + 0.43}] [expr {$mb4_x + 10.34}] [expr {$bias_y + 0.825}]
set mb4_source [expr {$mb4_x - 10.19}]
stack $mb4_source $bias_y 1 3
vwire metal3 $mb4_source $bias_y $well_tie_y
stack $mb4_source $well_tie_y 1 3

# MB2 is a diode, MB3 copies it into vcp
rect metal1 [expr {$mb2_x + 4.94}] [expr {$bias_y + 0.93}] [expr {$mb2_x + 5.34}] [expr {$bias_y + 1.325}]
hwire metal1 [expr {$bias_y + 1.22}] [expr {$mb3_x + 4.9}] [expr {$mb2_x - 4.9}] 0.21
set vcp_x [expr {$mb3_x + 5.19}]
square via1 $vcp_x $bias_y 0.2
vwire metal2 $vcp_x $bias_y $vcp_y
hwire metal2 $vcp_y $mb4_x [cascode_x [expr {$first_cascode + 6}]]

# nb on metal2 under the bias legs
set nb_y [expr {$bias_y - 1.7}]
foreach x [list [expr {$mb1_x + 4.19}] [expr {$mb2_x + 5.19}]] {
    square via1 $x $bias_y 0.2
    vwire metal2 $x $bias_y $nb_y
}
hwire metal2 $nb_y [expr {$mb1_x + 4.19}] [expr {$mb2_x + 5.19}]

# SUBSTRATE AND WELL TIES
rect hvptap 47.3 [expr {$tie_y - 0.4}] 79.2 [expr {$tie_y + 0.4}]
rect hvptapc 47.5 [expr {$tie_y - 0.2}] 79.0 [expr {$tie_y + 0.2}]
foreach x [list $mb3_x $mb2_x] {
    rect metal1 [expr {$x - 5.6}] $tie_y [expr {$x - 5.2}] [expr {$bias_y - 0.3}]
}
set tie_drop 78.0
stack $tie_drop $tie_y 1 3
vwire metal3 $tie_drop $tie_y $bus(vss)
square via3 $tie_drop $bus(vss) 0.2

# One well over the mirror row, the cascode row and MB1 and MB4, tied along
# the top and through the middle; the middle tie reaches vreg through the
# first dummy's source.
rect nwell 0.3 57.2 133.0 71.7
rect nwell 0.3 40.2 108.0 57.2
rect nwell 0.3 35.0 45.0 40.2
rect hvntap 1.0 [expr {$rail_y - 0.4}] 132.3 [expr {$rail_y + 0.4}]
rect hvntapc 1.2 [expr {$rail_y - 0.2}] 132.1 [expr {$rail_y + 0.2}]
rect metal3 1.2 [expr {$rail_y - 0.6}] 132.1 [expr {$rail_y + 0.5}]
for {set x 3.0} {$x < 132} {set x [expr {$x + 9.4}]} {
    stack $x $rail_y 1 3
}
rect hvntap 1.0 [expr {$well_tie_y - 0.4}] 107.3 [expr {$well_tie_y + 0.4}]
rect hvntapc 1.2 [expr {$well_tie_y - 0.2}] 107.1 [expr {$well_tie_y + 0.2}]
set first_source [expr {[finger_x 0] - 4.19}]
stack $first_source $well_tie_y 1 3
vwire metal3 $first_source $well_tie_y [expr {$mirror_y + 0.8}]

# NPN ARRAY
# Q2 in the centre of eight Q1 units. Base and collector are strapped on
# metal1 to a via stack above each unit, emitters join on metal2 rows.

set npn_x {114.0 121.4 128.8}
set npn_y {37.3 45.0 52.7}
for {set row 0} {$row < 3} {incr row} {
    set cy [lindex $npn_y $row]
    for {set col 0} {$col < 3} {incr col} {
        set cx [lindex $npn_x $col]
        if {$row == 1 && $col == 1} {set name XQ2} else {set name XQ1_$row$col}
        place npn13G2 $name $cx $cy
        rect metal1 [expr {$cx + 1.2}] [expr {$cy - 1.26}] [expr {$cx + 1.5}] [expr {$cy + 2.5}]
        rect metal1 [expr {$cx + 0.9}] [expr {$cy - 1.26}] [expr {$cx + 1.5}] [expr {$cy - 1.02}]
        rect metal1 [expr {$cx + 0.9}] [expr {$cy + 1.01}] [expr {$cx + 1.5}] [expr {$cy + 1.25}]
        stack [expr {$cx + 1.35}] [expr {$cy + 2.3}] 1 3
    }
    hwire metal2 $cy [expr {[lindex $npn_x 0] - 0.7}] [expr {[lindex $npn_x 2] + 0.7}] 1.4
}

# q1 on metal3 round Q2; Q2 leaves on metal4 to the right edge
set strap_y [lmap cy $npn_y {expr {$cy + 2.3}}]
set strap_x [lmap cx $npn_x {expr {$cx + 1.35}}]
foreach row {0 2} {
    hwire metal3 [lindex $strap_y $row] [lindex $strap_x 0] [lindex $strap_x 2]
}
foreach col {0 2} {
    vwire metal3 [lindex $strap_x $col] [lindex $strap_y 0] [lindex $strap_y 2]
}
vwire metal3 [lindex $strap_x 0] [lindex $strap_y 0] $bus(q1)
square via3 [lindex $strap_x 0] $bus(q1) 0.2

set q2_x [lindex $strap_x 1]
set q2_y [lindex $strap_y 1]
set edge_x 133.0
square via3 $q2_x $q2_y 0.2
hwire metal4 $q2_y $q2_x $edge_x
square via3 $edge_x $q2_y 0.2
vwire metal3 $edge_x $q2_y $bus(y)
square via3 $edge_x $bus(y) 0.2

# emitter rows down to vss and a substrate tie under the array
set emitter_x 110.6
foreach cy $npn_y {hwire metal2 $cy $emitter_x [lindex $npn_x 0] 1.4}
vwire metal2 $emitter_x [lindex $npn_y 2] $bus(vss)
stack $emitter_x $bus(vss) 2 4
rect ptap 110.2 [expr {$tie_y - 0.4}] 132.7 [expr {$tie_y + 0.4}]
rect ptapc 110.4 [expr {$tie_y - 0.2}] 132.5 [expr {$tie_y + 0.2}]
square via1 $emitter_x $tie_y 0.2

# CAPACITOR
# Bottom plate on metal5 to vss, top plate on TopMetal1 to vref through an
# island right of the plate.

set cap_x 1.5
set cap_y 1.5
set cap_side 58.0
rect metal5 $cap_x $cap_y [expr {$cap_x + $cap_side + 1.2}] [expr {$cap_y + $cap_side + 1.2}]
rect mimcap [expr {$cap_x + 0.6}] [expr {$cap_y + 0.6}] [expr {$cap_x + $cap_side + 0.6}] [expr {$cap_y + $cap_side + 0.6}]
rect mimcc [expr {$cap_x + 0.8}] [expr {$cap_y + 0.8}] [expr {$cap_x + $cap_side + 0.4}] [expr {$cap_y + $cap_side + 0.4}]
square via4 30.0 $bus(vss) 0.2
set island_x 64.0
square metal5 $island_x $bus(vref) 1.1
square via4 $island_x $bus(vref) 0.2
square via5 $island_x $bus(vref) 0.8
rect metal6 [expr {$cap_x + $cap_side}] [expr {$bus(vref) - 1.4}] [expr {$island_x + 1.1}] [expr {$bus(vref) + 1.4}]

# PORTS
port_label vreg metal3 50.0 $rail_y
port_label vss metal4 120.0 $bus(vss)
port_label vg metal2 [expr {[finger_x 3] + 2.5}] $vg_y
port_label x metal4 120.0 $bus(x)
port_label y metal4 120.0 $bus(y)
port_label vref metal4 120.0 $bus(vref)

# MARKERS
# One thick-oxide marker over the block except the npn array, which Magic
# reads as npn13G2V under it, and EXTBlock over the rppd strips, which Magic
# does not write itself. The mask hints are in microns. This Magic writes
# them to GDS but drops their values from the .mag, so only the GDS is used.
select top cell
property MASKHINTS_THKOX "0 0 134.5 33.9 0 33.9 109.3 57.0 0 57.0 134.5 72.2"
property MASKHINTS_EXTBLOCK "1.3 [expr {$row_y - $head - 0.4}] 131.1 [expr {$row_y + $head + 0.4}]"

# OUTPUT
# Both files go to the current folder, build/layout under make.
select top cell
writeall force braze_core $finger $cascode $quarter $weak $sink $strip
gds write braze_core.gds
quit -noprompt
