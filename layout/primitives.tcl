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

# finger width, length and fingers of a netlist device
# the finger width is kept on the 5 nm grid, which LVS sees as under 0.1 % of the total
proc finger {name} {
    global size
    lassign $size($name) w l nf
    return [list [snap [expr {double($w) / $nf}]] $l $nf]
}

# nets of the n + 1 strips of an n-finger device, alternating from a
proc alternate {a b n} {
    set nets {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend nets [expr {$k % 2 ? $b : $a}]
    }
    return $nets
}

# vertical wire from a tap on metal2, metal3, metal5 or metal6 to a track, with the vias onto it
proc stub {layer x y1 y2} {
    set up [expr {$y2 > $y1 ? 1 : -1}]
    switch $layer {
        metal3 {
            rect metal3 [expr {$x - 0.1}] [expr {$y1 - $up * 0.15}] [expr {$x + 0.1}] [expr {$y2 + $up * 0.15}]
            vias $x $y2 3 4
        }
        metal2 {
            rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y2 + $up * 0.15}]
            vias $x $y2 2 3
        }
        metal5 {
            rect metal5 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {$y2 + $up * 0.5}]
            vias $x $y2 3 5
        }
        metal6 {
            rect metal6 [expr {$x - 1}] $y1 [expr {$x + 1}] [expr {$y2 + $up * 1}]
            vias $x $y2 3 6
        }
    }
}
