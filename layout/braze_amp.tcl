random seed 1
load braze_amp -silent
select top cell
snap internal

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

# HELPERS

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.2
    }
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc port_label {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    port make
}

proc device {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type probe_$type {*}$args
    set cell [instance list celldef probe_$type]
    select cell probe_$type
    delete
    return $cell
}

proc place {cell name x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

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
# From the bottom: the nmos rows (load mirror, cascodes, then drivers, bias
# and switches) between two substrate ties, then one well holding the unit
# row and the input quad, with the resistor row right of the quad. Every
# row routes into the channels of metal2 tracks above and below it, and a
# net found in more than one channel is joined by a metal4 column at the
# left edge. Cc lies over the lower left corner.

set channels {
    C0 {vss 1.0 rail}
    C1 {lda 8.6 sa 9.5 sb 10.4}
    C2 {da 17.2 lda 18.1 ldb 19.0 vss 20.1 rail}
    C3 {g2 32.5 iptat 33.4 calb 34.3 cal 35.2 rst 36.1 out 37.0 ldb 37.9 lda 38.8 pb 39.7 rstb 40.6}
    C4 {vreg 46.8 rail out 47.8 pb 48.7 tail 49.6 lda 50.5 ldb 51.4 da 52.3 db 53.2 g2 54.1 nc 55.0}
    C5 {inn 67.1 inp 68.0 vreg 68.9 tail 69.8 da 70.7 db 71.6}
    C6 {inp 83.5 inn 84.4 vreg 85.5 rail}
}
foreach {name spec} $channels {
    foreach {net y} [lsearch -all -inline -not $spec rail] {
        set track($name,$net) $y
    }
}

set row_x 17.5
set block_right 66.0
set block_top 86.8

set count 0

# Drawn metal1 and metal3 uprights, checked against each other at the end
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

    # The generator's contact on the far side is under the metal1 minimum
    # area on a short gate, so it is widened outward.
    if {$l < 1.0} {
        set y3 [expr {$y - $side * ($w / 2.0 + 0.14)}]
        set y4 [expr {$y3 - $side * 0.3}]
        rect metal1 [expr {$x - $half}] [expr {min($y3, $y4)}] [expr {$x + $half}] [expr {max($y3, $y4)}]
    }
}

proc pick {net choices} {
    global track
    foreach channel $choices {
        if {[info exists track($channel,$net)]} {return $channel}
    }
    error "no track for $net in $choices"
}

# One row of fingers centred on y. A leg is a name from the table or
# "dummy", which takes the row's dummy cell with every terminal on rail.
proc row {y legs xs sd_channels gate_channels dummy dummy_channel rail} {
    global cell size leg count
    foreach name $legs x $xs {
        if {$name eq "dummy"} {
            set kind $dummy
            set nets [list $rail $rail $rail]
            set sd [list $dummy_channel]
            set gc [list $dummy_channel]
        } else {
            set kind [lindex $leg($name) 0]
            set nets [lrange $leg($name) 1 3]
            set sd $sd_channels
            set gc $gate_channels
        }
        lassign $size($kind) w l
        set instance [expr {$name eq "dummy" ? "XDUM" : "X$name"}]
        place $cell($kind) ${instance}_[incr count] $x $y
        lassign $nets left mid right
        set offset [expr {$l / 2.0 + 0.19}]
        terminal [expr {$x - $offset}] $y $left [pick $left $sd]
        terminal [expr {$x + $offset}] $y $right [pick $right $sd]
        gate $x $y $w $l $mid [pick $mid $gc]
    }
}

# Centres of a row of legs, with 1.3 um between neighbouring gates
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
# MLA and MLB, and their cascodes above them, as ABBA with a dummy at each end

set load_fingers {dummy MLA MLB MLB MLA dummy}
set cascode_fingers {dummy MCA MCB MCB MCA dummy}
set load_x [centres $row_x $load_fingers load]
row 5.0 $load_fingers $load_x {C0 C1} {C1} load C0 vss
row 13.6 $cascode_fingers $load_x {C2 C1} {C2} cascode C2 vss

set third {MD1 MD2 MN0 MN1 MKN MKD MRN}
row 26.4 $third [centres $row_x $third driver] {C3 C2} {C3} driver C2 vss

# PMOS ROWS
# The seven units in one row with a dummy at each end, MRP at its right.
# The input pair is a cross-coupled quad, MIN and MIP on the diagonals.

set units {dummy MT MS MT MP0 MS MT MS dummy MRP}
row 43.5 $units [centres $row_x $units unit] {C4} {C3 C4} unit C4 vreg

set pair_x [centres $row_x {dummy MIN MIP dummy} pair]
row 61.0 {dummy MIN MIP dummy} $pair_x {C4} {C5} pair C5 vreg
row 77.4 {dummy MIP MIN dummy} $pair_x {C5} {C6} pair C5 vreg

# RESISTOR ROW
# RSB (a) and RSC (b) as ABBA groups between two shorted dummies, then RZ1
# and RZ2 as four shorter strips with a dummy at the right. Both RSB and RSC
# end on the bottom-left and the top-right of their string.

set strip_y 66.55
set strip_pitch 0.98
set strip_left 32.0
set rs_order {a b b a a b b a a b b a a b b a a b}
set rz_left [expr {$strip_left + 21 * $strip_pitch + 1.5}]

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

# RAILS
# Substrate ties under C0 and C2, well ties under C4 and C6

proc rail {y x1 x2 tap tap_x1 tap_x2} {
    rect $tap $tap_x1 [expr {$y - 0.4}] $tap_x2 [expr {$y + 0.4}]
    rect ${tap}c [expr {$tap_x1 + 0.2}] [expr {$y - 0.2}] [expr {$tap_x2 - 0.2}] [expr {$y + 0.2}]
    hwire metal1 $y $tap_x1 $tap_x2 0.6
    hwire metal2 $y $x1 $x2 0.6
    for {set x [expr {$tap_x1 + 0.5}]} {$x < $tap_x2 - 0.3} {set x [expr {$x + 2.0}]} {
        square via1 $x $y 0.2
    }
}

set pair_right [expr {[lindex $pair_x end] + 2.5}]
rail $track(C0,vss) 0.6 $block_right hvptap 14.0 [expr {$block_right - 0.5}]
rail $track(C2,vss) 0.6 $block_right hvptap 14.0 [expr {$block_right - 0.5}]
rail $track(C4,vreg) 0.6 $block_right hvntap 14.5 [expr {$block_right - 1.0}]
rail $track(C6,vreg) 0.6 $pair_right hvntap 14.5 [expr {$pair_right - 0.5}]

rect nwell 13.5 40.5 $block_right 56.0
rect nwell 13.5 56.0 [expr {$pair_right + 0.5}] $block_top

# COLUMNS
# Each net that is in more than one channel gets a metal4 column, stacked
# down to every track of the net.

set column_nets {vss vreg lda ldb da db tail inn inp out pb g2 nc}
set k 0
foreach net $column_nets {
    set column($net) [expr {0.8 + 1.0 * $k}]
    incr k
}

foreach net $column_nets {
    set x $column($net)
    set ys {}
    foreach {name spec} $channels {
        if {[info exists track($name,$net)]} {
            lappend ys $track($name,$net)
            lappend ends($name,$net) $x
            stack $x $track($name,$net) 2 4
        }
    }
    if {$net eq "out"} {lappend ys 5.0}
    if {$net eq "nc"} {lappend ys 23.5}
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# TRACKS
foreach key [array names ends] {
    lassign [split $key ,] name net
    hwire metal2 $track($name,$net) [tcl::mathfunc::min {*}$ends($key)] [tcl::mathfunc::max {*}$ends($key)]
}

# CAPACITOR
# Bottom plate on metal5 to out, top plate on TopMetal1 to nc through an
# island above the plate.

set cap_x 0.3
set cap_y 0.3
rect metal5 $cap_x $cap_y [expr {$cap_x + $cc_side + 1.2}] [expr {$cap_y + $cc_side + 1.2}]
rect mimcap [expr {$cap_x + 0.6}] [expr {$cap_y + 0.6}] [expr {$cap_x + $cc_side + 0.6}] [expr {$cap_y + $cc_side + 0.6}]
rect mimcc [expr {$cap_x + 0.8}] [expr {$cap_y + 0.8}] [expr {$cap_x + $cc_side + 0.4}] [expr {$cap_y + $cc_side + 0.4}]
square via4 $column(out) 5.0 0.2
set island_y [expr {$cap_y + $cc_side + 3.2}]
square metal5 $column(nc) $island_y 1.1
square via4 $column(nc) $island_y 0.2
square via5 $column(nc) $island_y 0.8
rect metal6 [expr {$column(nc) - 1.4}] [expr {$cap_y + $cc_side}] [expr {$column(nc) + 1.4}] [expr {$island_y + 1.1}]

# PORTS
proc track_label {net channel} {
    global track ends
    port_label $net metal2 [tcl::mathfunc::max {*}$ends($channel,$net)] $track($channel,$net)
}
port_label vreg metal2 [expr {$pair_right - 1.0}] $track(C6,vreg)
port_label vss metal2 [expr {$block_right - 1.0}] $track(C0,vss)
track_label inp C6
track_label inn C6
track_label out C3
track_label iptat C3
track_label lda C3
track_label ldb C3
track_label cal C3
track_label calb C3
track_label rst C3
track_label rstb C3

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
