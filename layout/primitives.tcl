proc snap {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cuts and landing pads from metal a up to metal b, a < b, at one point
# the end metals are left to the caller
proc vias {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        if {$k > $a} {
            square metal$k $x $y [expr {$k == 5 ? 0.5 : 0.2}]
        }
        square via$k $x $y [expr {$k == 5 ? 0.31 : 0.1}]
    }
}

# one kit device from its generator, placed into parent
proc device {parent type x y orient args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    load $parent
    getcell $cell $orient child 0 0 parent [snap $x] [snap $y]
}
