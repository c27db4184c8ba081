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

# Via stack from layer "from" up to layer "to" (1 is metal1) centred on x y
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

# Generate one device cell and return its name
proc device {type args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type probe_$type {*}$args
    set cell [instance list celldef probe_$type]
    select cell probe_$type
    delete
    return $cell
}

# Place a generated device with its centre at x y
proc place {cell name x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# Metal1 corners tying both gate bars of a device to both of its sides
proc tie_device {x y w l} {
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            set x1 [expr {$x + $sx * ($l / 2.0 - 0.06)}]
            set x2 [expr {$x + $sx * ($l / 2.0 + 0.34)}]
            set y1 [expr {$y + $sy * ($w / 2.0 - 0.07)}]
            set y2 [expr {$y + $sy * ($w / 2.0 + 0.325)}]
            rect metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
        }
    }
}
