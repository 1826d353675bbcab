# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> weldo_divider.tcl
# make adds the resistor marker layers that Magic leaves out

drc off
snap internal
load weldo_divider -silent

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# resistor row, left to right: dummy, RU1, RL1, RU2, dummy
# RL1 in the middle puts both arms on one centroid. The generator places the
# units on a 2.48 um pitch with poly from x = 2.48 i, and each end's Metal1
# from y = 0.045 to 0.335 at the bottom and 300.525 to 300.815 at the top.
box 0 0 0 0
magic::gencell sg13g2::rppd xr w 2 l 300 nx 5 guard 0 bar 0
proc unit_x {i} { return [expr {1.0 + 2.48 * $i}] }
set bottom_end 0.335
set top_end1 300.525
set top_end2 300.815

# feed-forward capacitor above the row, centered on it
box -2.64um 306um -2.64um 306um
magic::gencell sg13g2::cap_cmim xc w 16 l 16

# substrate ring, VSS: p+ tap 0.6 um wide with a contact row down its middle
set ring {-4.2 -4.6 16.1 325.1}
lassign $ring rx1 ry1 rx2 ry2
foreach {layer inset} {psd 0 m1 0 psc 0.15} {
    set width [expr {0.6 - 2 * $inset}]
    set x1 [expr {$rx1 + $inset}]
    set y1 [expr {$ry1 + $inset}]
    set x2 [expr {$rx2 - $inset}]
    set y2 [expr {$ry2 - $inset}]
    paint_box $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_box $layer [expr {$x2 - $width}] $y1 $x2 $y2
    paint_box $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_box $layer $x1 [expr {$y2 - $width}] $x2 $y2
}

# dummies: bottom ends down to the ring, top ends out to its sides
foreach i {0 4} {
    set x [unit_x $i]
    paint_box m1 [expr {$x - 0.25}] [expr {$ry1 + 0.3}] [expr {$x + 0.25}] $bottom_end
}
paint_box m1 [expr {$rx1 + 0.3}] $top_end1 [unit_x 0] $top_end2
paint_box m1 [unit_x 4] $top_end1 [expr {$rx2 - 0.3}] $top_end2

# MID: RU1 and RU2 bottom ends, on Metal1 below the row
foreach i {1 3} {
    set x [unit_x $i]
    paint_box m1 [expr {$x - 0.25}] -2.3 [expr {$x + 0.25}] $bottom_end
}
paint_box m1 [expr {[unit_x 1] - 0.25}] -2.3 [expr {[unit_x 3] + 0.25}] -1.8

# VSS: RL1 bottom end on Metal2 across MID, down to the ring
set x [unit_x 2]
paint_box m2 [expr {$x - 0.25}] -3.6 [expr {$x + 0.25}] 0.375
paint_box via1 [expr {$x - 0.3}] -3.6 [expr {$x + 0.3}] -3.0
paint_box m1 [expr {$x - 0.3}] [expr {$ry1 + 0.3}] [expr {$x + 0.3}] -3.0

# VFB: RL1 and RU2 top ends, up to the bottom plate (Metal5)
paint_box m1 [expr {[unit_x 2] - 0.98}] $top_end1 [expr {[unit_x 3] + 0.98}] $top_end2
set x [expr {([unit_x 2] + [unit_x 3]) / 2}]
paint_box m1 [expr {$x - 0.25}] $top_end1 [expr {$x + 0.25}] 303.6
foreach layer {via1 via2 via3 via4} {
    paint_box $layer [expr {$x - 0.3}] 303.0 [expr {$x + 0.3}] 303.6
}
paint_box m5 [expr {$x - 0.8}] 303.0 [expr {$x + 0.8}] 306.2

# VOUT: RU1 top end, up to the top plate (TopMetal1)
set x [unit_x 1]
paint_box m1 [expr {$x - 0.25}] $top_end1 [expr {$x + 0.25}] 303.0
foreach layer {via1 via2 via3 via4} {
    paint_box $layer [expr {$x - 0.3}] 302.4 [expr {$x + 0.3}] 303.0
}
paint_box m5 [expr {$x - 0.9}] 301.8 [expr {$x + 0.9}] 303.6
paint_box via5 [expr {$x - 0.31}] 302.39 [expr {$x + 0.31}] 303.01
paint_box m6 [expr {$x - 0.82}] 301.88 [expr {$x + 0.82}] 307.2

# ports
port_label VOUT metal1 [unit_x 1] 301.5
port_label VFB metal1 [expr {([unit_x 2] + [unit_x 3]) / 2}] 301.5
port_label VSS metal1 [expr {$rx1 + 0.3}] 150

select top cell
gds write weldo_divider.magic.gds
quit -noprompt
