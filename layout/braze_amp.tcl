random seed 1
load braze_amp -silent
select top cell
snap internal

source [file join [file dirname [info script]] draw.tcl]

# DEVICE SIZES
# Widths and lengths in um. A device drawn as fingers is given per finger.

set pair_w 10.0         ;# MIN, MIP: two fingers each
set pair_l 2.0
set unit_w 4.0          ;# MP0, MT1-3, MS1-3
set unit_l 4.0
set load_w 5.0          ;# MLA, MLB: two fingers each
set load_l 4.0
set cascode_w 5.0       ;# MCA, MCB: two fingers each
set cascode_l 1.0
set driver_w 10.0       ;# MD1, MD2
set driver_l 4.0
set sink_w 2.0          ;# MN0, MN1
set sink_l 10.0
set hold_w 2.0          ;# MKN, MKD
set hold_l 0.45
set reset_w 1.0         ;# MRN, MRP
set reset_n_l 0.45
set reset_p_l 0.4
set cc_side 28.0        ;# Cc, square
set rz_length 35.0      ;# RZ1 and RZ2, each two strips

# RSB and RSC are nine 17.5 um units each. lvs sums the strip lengths, while
# the schematic's strings add 0.2757 um for each inner pair of heads, so the
# unit is drawn 17.62 um long to bring both strings within 1%.
set strip_length 17.62

# DEVICES

set mos {guard 0 viasrc 0 viadrn 0 viagate 0 nf 1}
set cell(pair) [device sg13_hv_pmos w $pair_w l $pair_l {*}$mos]
set cell(unit) [device sg13_hv_pmos w $unit_w l $unit_l {*}$mos]
set cell(load) [device sg13_hv_nmos w $load_w l $load_l {*}$mos]
set cell(cascode) [device sg13_hv_nmos w $cascode_w l $cascode_l {*}$mos]
set cell(driver) [device sg13_hv_nmos w $driver_w l $driver_l {*}$mos]
set cell(sink) [device sg13_hv_nmos w $sink_w l $sink_l {*}$mos]
set cell(hold) [device sg13_hv_nmos w $hold_w l $hold_l {*}$mos]
set cell(reset_n) [device sg13_hv_nmos w $reset_w l $reset_n_l {*}$mos]
set cell(reset_p) [device sg13_hv_pmos w $reset_w l $reset_p_l {*}$mos]
set rz_strip_length [expr {$rz_length / 2.0}]
set cell(strip) [device rppd w 0.5 l $strip_length bar 0 guard 0]
set cell(rz) [device rppd w 0.5 l $rz_strip_length bar 0 guard 0]

array set size [list \
    pair [list $pair_w $pair_l] unit [list $unit_w $unit_l] \
    load [list $load_w $load_l] cascode [list $cascode_w $cascode_l] \
    driver [list $driver_w $driver_l] sink [list $sink_w $sink_l] \
    hold [list $hold_w $hold_l] reset_n [list $reset_w $reset_n_l] \
    reset_p [list $reset_w $reset_p_l]]

# Nets of each leg: left terminal, gate, right terminal
array set leg {
    MLA {load sa lda vss}      MLB {load sb lda vss}
    MCA {cascode lda da sa}    MCB {cascode ldb da sb}
    MD1 {driver out g2 vss}    MD2 {driver out g2 vss}
    MN0 {sink iptat iptat vss} MN1 {sink pb iptat vss}
    MKN {hold g2 calb ldb}     MKD {hold g2 cal g2}
    MRN {reset_n lda rst ldb}  MRP {reset_p lda rstb ldb}
    MT {unit tail pb vreg}     MS {unit out pb vreg}
    MP0 {unit pb pb vreg}
    MIN {pair da inn tail}     MIP {pair db inp tail}
}

# FLOORPLAN
# The nmos rows sit at the bottom on one substrate tie: the load mirror with
# the sinks right of it, then the cascodes with the drivers and switches.
# One well above holds the unit row, its tie and the input quad, with the
# resistor row right of the quad. The vreg tie parts the channel above the
# unit row, so the unit row routes only below it and the quad and strings
# only above it. A net found in more than one channel is joined by a metal4
# column where its pads clear every upright. Cc lies over the lower left.

# out keeps to the lowest track of C3, away from pb. With out between tail
# and pb the extracted loop lost 17 deg of pm_amp at fast.
set channels {
    C0 {vss 1.0 rail}
    C1 {lda 8.6 sa 9.5 iptat 9.5 sb 10.4 pb 10.4}
    C2 {da 17.2 lda 18.1 ldb 19.0 g2 19.9 out 20.8}
    C3 {out 26.9 tail 27.8 pb 28.7 vreg 29.8 rail}
    C4 {tail 30.9 da 31.8 nc 31.8 db 32.7 g2 32.7 lda 33.6 ldb 34.5}
    C5 {tail 58.4 da 59.3 db 60.2}
}
foreach {name spec} $channels {
    foreach {net y} [lsearch -all -inline -not $spec rail] {
        set track($name,$net) $y
    }
}

set load_y 5.0
set cascode_y 13.6
set unit_y 23.8
set quad_y 40.6
set quad_pitch 11.7
set block_right 55.4
set block_top 60.8

set count 0

# Drawn metal1 and metal3 uprights and column pads, checked against each other at the end
set uprights {}

proc terminal {x y net channel} {
    global track ends uprights
    set ty $track($channel,$net)
    stack $x $y 1 3
    vwire metal3 $x $y $ty
    square via2 $x $ty 0.2
    lappend ends($channel,$net) $x
    lappend uprights [list metal3 $x 0.2 $y $ty $net]
}

proc gate {x y w l net channel} {
    global track ends uprights
    set ty $track($channel,$net)
    set side [expr {$ty > $y ? 1 : -1}]
    set half [expr {max(min($l / 2.0 - 0.02, 1.0), 0.18)}]
    set y1 [expr {$y + $side * ($w / 2.0 + 0.14)}]
    set y2 [expr {$ty + $side * 0.2}]
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    square via1 $x $ty 0.2
    lappend ends($channel,$net) $x
    lappend uprights [list metal1 $x $half $y1 $ty $net]
    far_contact $x $y $w $l [expr {-$side}]
}

# The generator's contact on the far side is under the metal1 minimum area
# on a short gate, so it is widened outward.
proc far_contact {x y w l side} {
    if {$l >= 1.0} return
    set half [expr {max(min($l / 2.0 - 0.02, 1.0), 0.18)}]
    set y3 [expr {$y + $side * ($w / 2.0 + 0.14)}]
    set y4 [expr {$y3 + $side * 0.3}]
    rect metal1 [expr {$x - $half}] [expr {min($y3, $y4)}] [expr {$x + $half}] [expr {max($y3, $y4)}]
}

# A gate that only carries a port ends in a labelled metal1 stub
proc stub {x y w l net side} {
    set half [expr {max(min($l / 2.0 - 0.02, 1.0), 0.18)}]
    set y1 [expr {$y + $side * ($w / 2.0 + 0.14)}]
    set y2 [expr {$y1 + $side * 0.6}]
    rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
    port_label $net metal1 $x [expr {$y2 - $side * 0.2}]
    far_contact $x $y $w $l [expr {-$side}]
}

proc pick {net choices} {
    global track
    foreach channel $choices {
        if {[info exists track($channel,$net)]} {return $channel}
    }
    error "no track for $net in $choices"
}

# One row of fingers centred on y. A leg is a name from the table or
# "dummy", which takes the row's dummy cell with its gate tied to both sides
# and both sides on the rail net. A gate routes to the first of its
# channels that has the net; "-" leaves it for the caller, and a number
# draws a labelled stub on that side.
proc row {y legs xs sd_channels gate_channels dummy dummy_channel rail} {
    global cell size leg count
    foreach name $legs x $xs {
        if {$name eq "dummy"} {
            set kind $dummy
            set nets [list $rail $rail $rail]
            set sd [list $dummy_channel]
        } else {
            set kind [lindex $leg($name) 0]
            set nets [lrange $leg($name) 1 3]
            set sd $sd_channels
        }
        lassign $size($kind) w l
        set instance [expr {$name eq "dummy" ? "XDUM" : "X$name"}]
        place $cell($kind) ${instance}_[incr count] $x $y
        lassign $nets left mid right
        set offset [expr {$l / 2.0 + 0.19}]
        terminal [expr {$x - $offset}] $y $left [pick $left $sd]
        terminal [expr {$x + $offset}] $y $right [pick $right $sd]
        if {$name eq "dummy"} {
            tie_device $x $y $w $l
        } elseif {[string is integer $gate_channels]} {
            stub $x $y $w $l $mid $gate_channels
        } elseif {$gate_channels ne "-"} {
            gate $x $y $w $l $mid [pick $mid $gate_channels]
        }
    }
}

# Centres of a row of legs from x, with 1.3 um between neighbouring gates
proc centres {x legs dummy} {
    global size leg
    set xs {}
    set last_l 0
    foreach name $legs {
        set kind [expr {$name eq "dummy" ? $dummy : [lindex $leg($name) 0]}]
        set l [lindex $size($kind) 1]
        if {[llength $xs]} {set x [expr {$x + ($last_l + $l) / 2.0 + 1.3}]}
        lappend xs $x
        set last_l $l
    }
    return $xs
}

# NMOS ROWS
# MLA and MLB, and their cascodes above them, as ABBA with a dummy at each
# end. The cascode dummies reach the vss rail through the load dummies under
# them.

set load_fingers {dummy MLA MLB MLB MLA dummy}
set cascode_fingers {dummy MCA MCB MCB MCA dummy}
set load_x [centres 3.0 $load_fingers load]
row $load_y $load_fingers $load_x {C0 C1} {C1} load C0 vss
row $cascode_y $cascode_fingers $load_x {C2 C1} {C2} cascode C0 vss

# MN0 is a diode and MN1 copies it, their gates joined under the row
set sink_x [centres 37.8 {MN0 MN1} sink]
row $load_y {MN0 MN1} $sink_x {C1 C0} - sink C0 vss
lassign $sink_x mn0 mn1
set strap_y [expr {$load_y - 2.0}]
foreach x $sink_x {
    vwire metal1 $x $strap_y [expr {$load_y - $sink_w / 2.0 - 0.14}]
}
hwire metal1 $strap_y $mn0 $mn1
set x1 [expr {$mn0 - $sink_l / 2.0 + 0.06}]
set x2 [expr {$mn0 - $sink_l / 2.0 - 0.34}]
rect metal1 $x2 [expr {$load_y - $sink_w / 2.0 - 0.325}] $x1 [expr {$load_y - $sink_w / 2.0 + 0.07}]

# MD1 and MD2 drop their sources straight to the vss rail
set driver_x [centres 34.8 {MD1 MD2} driver]
row $cascode_y {MD1 MD2} $driver_x {C2 C0} {C2} driver C0 vss
set switch_x [expr {[lindex $driver_x end] + ($driver_l + $hold_l) / 2.0 + 1.3}]
set switches [centres $switch_x {MKN MKD MRN} hold]
row $cascode_y {MKN MKD MRN} $switches {C2} -1 hold C0 vss

# PMOS ROWS
# The seven units in one row with a dummy at each end, MRP at its right.
# The input pair is a cross-coupled quad, MIN and MIP on the diagonals. The
# quad's dummies reach the vreg tie like the cascode dummies, the bottom
# row's terminals go down, the top row's up.

set units {dummy MT MS MT MP0 MS MT MS dummy}
set unit_x [centres 3.0 $units unit]
row $unit_y $units $unit_x {C3} {C3} unit C3 vreg
set mrp_x [expr {[lindex $unit_x end] + ($unit_l + $reset_p_l) / 2.0 + 1.3}]
row $unit_y {MRP} [list $mrp_x] {C2} -1 reset_p C3 vreg

set quad_top [expr {$quad_y + $quad_pitch}]
set pair_x [centres 3.0 {dummy MIN MIP dummy} pair]
row $quad_y {dummy MIN MIP dummy} $pair_x {C4} - pair C3 vreg
row $quad_top {dummy MIP MIN dummy} $pair_x {C5} - pair C3 vreg

# Cross-coupled gates between the two quad rows: MIN on metal1 from the
# bottom left to the top right, MIP on metal2 from the bottom right to the
# top left.
lassign [lrange $pair_x 1 2] left right
set bottom_bar [expr {$quad_y + $pair_w / 2.0 + 0.22}]
set top_bar [expr {$quad_top - $pair_w / 2.0 - 0.22}]
set cross_y [expr {$quad_y + $pair_w / 2.0 + 0.85}]
vwire metal1 $left $bottom_bar $cross_y
hwire metal1 $cross_y $left $right
vwire metal1 $right $cross_y $top_bar
square via1 $right $bottom_bar 0.2
square via1 $left $top_bar 0.2
vwire metal2 $right $bottom_bar $cross_y
hwire metal2 $cross_y $left $right
vwire metal2 $left $cross_y $top_bar
port_label inn metal1 [expr {($left + $right) / 2.0}] $cross_y
port_label inp metal2 [expr {($left + $right) / 2.0}] $cross_y

# RESISTOR ROW
# RSB (a) and RSC (b) as ABBA groups between two shorted dummies, then RZ1
# and RZ2 as four shorter strips with a dummy at the right. Both RSB and RSC
# end on the bottom-left and the top-right of their string. The gap before
# RZ keeps its ends clear of the unit row's terminals.

set strip_y [expr {($quad_y + $quad_top) / 2.0}]
set strip_pitch 0.98
set strip_left 21.0
set rs_order {a b b a a b b a a b b a a b b a a b}
set rz_left 43.9

proc head_y {length side} {
    global strip_y
    return [expr {$strip_y + $side * ($length / 2.0 + 0.385)}]
}

proc link_y {length side k} {
    return [expr {[head_y $length $side] + $side * (0.55 + 0.9 * ($k - 1))}]
}

# The generator's metal2 head pads are under the minimum area, so each is widened
proc strip {kind length name x} {
    global cell strip_y
    place $cell($kind) $name $x $strip_y
    foreach side {-1 1} {
        set head [head_y $length $side]
        set y1 [expr {$head - $side * 0.33}]
        set y2 [expr {$head + $side * 0.04}]
        rect metal2 [expr {$x - 0.23}] [expr {min($y1, $y2)}] [expr {$x + 0.23}] [expr {max($y1, $y2)}]
    }
}

proc riser {x length side k} {
    set y [link_y $length $side $k]
    vwire metal1 $x [head_y $length $side] $y 0.3
    square via1 $x $y 0.2
}

proc join_strips {xs length k} {
    set side 1
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set from [lindex $xs $i]
        set to [lindex $xs [expr {$i + 1}]]
        riser $from $length $side $k
        riser $to $length $side $k
        hwire metal2 [link_y $length $side $k] $from $to
        set side [expr {-$side}]
    }
}

proc shorted_dummy {kind length x outer} {
    strip $kind $length XRDUM_[format %.0f [expr {$x * 10}]] $x
    set xo [expr {$x + $outer}]
    set top [head_y $length 1]
    set bottom [head_y $length -1]
    vwire metal1 $xo $bottom $top 0.3
    hwire metal1 [expr {$bottom + 0.145}] $x $xo 0.29
    hwire metal1 [expr {$top - 0.145}] $x $xo 0.29

    # A shorted strip alone leaves a floating node, so it is tied to the substrate above the row
    set tie_y [expr {$top + 3.2}]
    rect hvptap [expr {$x - 0.4}] [expr {$tie_y - 0.6}] [expr {$x + 0.4}] [expr {$tie_y + 0.6}]
    rect hvptapc [expr {$x - 0.2}] [expr {$tie_y - 0.4}] [expr {$x + 0.2}] [expr {$tie_y + 0.4}]
    vwire metal1 $x $top [expr {$tie_y + 0.3}] 0.3
}

# String ends drop on metal3 to their track in C4
proc string_end {x length side net} {
    global track ends uprights
    set head [head_y $length $side]
    set ty $track(C4,$net)
    stack $x $head 2 3
    vwire metal3 $x $head $ty
    square via2 $x $ty 0.2
    lappend ends(C4,$net) $x
    lappend uprights [list metal3 $x 0.2 $head $ty $net]
}

shorted_dummy strip $strip_length $strip_left -1.1
set xs(a) {}
set xs(b) {}
set n 1
foreach unit $rs_order {
    set x [expr {$strip_left + $n * $strip_pitch}]
    strip strip $strip_length XR${unit}_$n $x
    lappend xs($unit) $x
    incr n
}
shorted_dummy strip $strip_length [expr {$strip_left + $n * $strip_pitch}] 1.1
join_strips $xs(a) $strip_length 1
join_strips $xs(b) $strip_length 2
string_end [lindex $xs(a) 0] $strip_length -1 da
string_end [lindex $xs(a) end] $strip_length 1 lda
string_end [lindex $xs(b) 0] $strip_length -1 db
string_end [lindex $xs(b) end] $strip_length 1 ldb

set xs(z) {}
for {set n 0} {$n < 4} {incr n} {
    set x [expr {$rz_left + $n * $strip_pitch}]
    strip rz $rz_strip_length XRZ_$n $x
    lappend xs(z) $x
}
shorted_dummy rz $rz_strip_length [expr {$rz_left + 4 * $strip_pitch}] 1.1
join_strips $xs(z) $rz_strip_length 1
string_end [lindex $xs(z) 0] $rz_strip_length -1 g2
string_end [lindex $xs(z) end] $rz_strip_length -1 nc

# TIES
# The substrate tie runs under the whole of C0, the well tie under C3

proc rail {y x1 x2 tap tap_x1 tap_x2} {
    rect $tap $tap_x1 [expr {$y - 0.4}] $tap_x2 [expr {$y + 0.4}]
    rect ${tap}c [expr {$tap_x1 + 0.2}] [expr {$y - 0.2}] [expr {$tap_x2 - 0.2}] [expr {$y + 0.2}]
    hwire metal1 $y $tap_x1 $tap_x2 0.6
    hwire metal2 $y $x1 $x2 0.6
    for {set x [expr {$tap_x1 + 0.5}]} {$x < $tap_x2 - 0.3} {set x [expr {$x + 2.0}]} {
        square via1 $x $y 0.2
    }
}

set well_right [expr {$mrp_x + 1.4}]
rail $track(C0,vss) 0.6 [expr {$block_right - 0.6}] hvptap 0.6 [expr {$block_right - 0.6}]
rail $track(C3,vreg) 0.6 [expr {$well_right - 0.6}] hvntap 1.0 [expr {$well_right - 1.0}]

# The quad's top row is beyond 20 um of the rail (LU.a), so a second well
# tie stands right of the quad, strapped to the dummies' outer sides.
set quad_tie [expr {[lindex $pair_x end] + 2.4}]
set quad_bottom [expr {$quad_y - $pair_w / 2.0}]
set quad_high [expr {$quad_top + $pair_w / 2.0}]
rect hvntap [expr {$quad_tie - 0.4}] $quad_bottom [expr {$quad_tie + 0.4}] $quad_high
rect hvntapc [expr {$quad_tie - 0.2}] [expr {$quad_bottom + 0.2}] [expr {$quad_tie + 0.2}] [expr {$quad_high - 0.2}]
vwire metal1 $quad_tie $quad_bottom $quad_high 0.6
set outer_side [expr {[lindex $pair_x end] + $pair_l / 2.0 + 0.19}]
foreach y [list $quad_y $quad_top] {
    hwire metal1 $y $outer_side $quad_tie
}

set well_top [expr {$track(C3,vreg) + 1.05}]
rect nwell 0.3 [expr {$unit_y - $unit_w / 2.0 - 1.0}] $well_right $well_top
rect nwell 0.3 $well_top [expr {$quad_tie + 1.1}] [expr {$quad_high + 1.0}]

# COLUMNS
# Each net that is in more than one channel gets a metal4 column, stacked
# down to every track of the net. Most stand over a gate of the unit row,
# where no terminal rises.

array set column {
    db 3.0 out 11.41 ldb 16.0 da 18.9 lda 24.2 tail 29.5 nc 32.61 g2 34.8 pb 40.1
}

foreach net [array names column] {
    set x $column($net)
    set ys {}
    foreach {name spec} $channels {
        if {[info exists track($name,$net)]} {
            lappend ys $track($name,$net)
            lappend ends($name,$net) $x
            stack $x $track($name,$net) 2 4
            lappend uprights [list metal3 $x 0.2 $track($name,$net) $track($name,$net) $net]
        }
    }
    set column_ys($net) $ys
}

# TRACKS
# Two nets may share a track height when their spans stay apart.
foreach key [array names ends] {
    lassign [split $key ,] name net
    set x1 [tcl::mathfunc::min {*}$ends($key)]
    set x2 [tcl::mathfunc::max {*}$ends($key)]
    set y $track($name,$net)
    foreach {other span} [array get spans] {
        lassign $span oy ox1 ox2
        if {$oy == $y && $ox1 < $x2 + 0.8 && $x1 < $ox2 + 0.8} {
            error "tracks $key and $other overlap"
        }
    }
    set spans($key) [list $y $x1 $x2]
    hwire metal2 $y $x1 $x2
}

# CAPACITOR
# Bottom plate on metal5 to out, top plate on TopMetal1 to nc through an
# island right of the plate, level with its centre.

set cap_x 0.3
set cap_y 0.3
set plate_via_y [expr {$cap_y + 4.7}]
set island_y [expr {$cap_y + 0.6 + $cc_side / 2.0}]
rect metal5 $cap_x $cap_y [expr {$cap_x + $cc_side + 1.2}] [expr {$cap_y + $cc_side + 1.2}]
rect mimcap [expr {$cap_x + 0.6}] [expr {$cap_y + 0.6}] [expr {$cap_x + $cc_side + 0.6}] [expr {$cap_y + $cc_side + 0.6}]
rect mimcc [expr {$cap_x + 0.8}] [expr {$cap_y + 0.8}] [expr {$cap_x + $cc_side + 0.4}] [expr {$cap_y + $cc_side + 0.4}]
square via4 $column(out) $plate_via_y 0.2
square metal5 $column(nc) $island_y 1.1
square via4 $column(nc) $island_y 0.2
square via5 $column(nc) $island_y 0.8
rect metal6 [expr {$cap_x + $cc_side}] [expr {$island_y - 1.4}] [expr {$column(nc) + 1.1}] [expr {$island_y + 1.4}]
lappend column_ys(out) $plate_via_y
lappend column_ys(nc) $island_y

foreach net [array names column] {
    vwire metal4 $column($net) [tcl::mathfunc::min {*}$column_ys($net)] [tcl::mathfunc::max {*}$column_ys($net)]
}

# PORTS
proc track_label {net channel} {
    global track ends
    port_label $net metal2 [tcl::mathfunc::max {*}$ends($channel,$net)] $track($channel,$net)
}
port_label vreg metal2 [expr {$well_right - 1.0}] $track(C3,vreg)
port_label vss metal2 [expr {$block_right - 1.0}] $track(C0,vss)
track_label out C3
track_label iptat C1
track_label lda C2
track_label ldb C2

# CHECK
# Two uprights of different nets on one layer must not overlap.
foreach a $uprights {
    foreach b $uprights {
        lassign $a layer_a xa half_a ya1 ya2 net_a
        lassign $b layer_b xb half_b yb1 yb2 net_b
        if {$layer_a ne $layer_b || $net_a eq $net_b} continue
        if {abs($xa - $xb) >= $half_a + $half_b + 0.22} continue
        if {max(min($ya1, $ya2), min($yb1, $yb2)) > min(max($ya1, $ya2), max($yb1, $yb2)) + 0.62} continue
        error "uprights of two nets overlap: $a / $b"
    }
}

# MARKERS
# One thick-oxide marker over the block, and EXTBlock over the rppd strips,
# which Magic does not write itself. The mask hints are in microns.
select top cell
property MASKHINTS_THKOX "0 0 $block_right $block_top"
set strip_right [expr {$rz_left + 4 * $strip_pitch + 1.6}]
property MASKHINTS_EXTBLOCK "[expr {$strip_left - 1.6}] [expr {[head_y $strip_length -1] - 0.4}] $strip_right [expr {[head_y $strip_length 1] + 0.4}]"

# OUTPUT
select top cell
writeall force braze_amp {*}[lsort -unique [lmap {kind name} [array get cell] {set name}]]
gds write braze_amp.gds
quit -noprompt
