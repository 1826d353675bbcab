# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> weldo_divider.tcl
# make adds the resistor marker layers that Magic leaves out

source [file join [file dirname [info script]] primitives.tcl]

drc off
load weldo_divider -silent

# sizes as in netlist/weldo_divider.spice: width and length
# the bleed's seven 368 um units are drawn as ten segments of 257.6 um, which LVS merges in series
array set size {
    arm    {4 300}
    step   {7 2.1}
    bleed  {0.5 257.6 10}
    cff    {16 16}
    switch {4 0.13}
    pull   {0.15 10}
    pmos   {0.3 0.13}
    nmos   {0.15 0.13}
}

# pitches: the generator's for the arm units, then the string, the tree's columns and the bleed
set armpitch 4.48
set steppitch 6.4
set colpitch 3.2
set segpitch 1.4

proc port_label {name layer x y index} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make $index
}

# substrate tie: p+ strip with a contact row down its middle and Metal1 over it
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 < $y2 - $y1} {
        set x [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$x - 0.15}] [expr {$y1 + 0.15}] [expr {$x + 0.15}] [expr {$y2 - 0.15}]
    } else {
        set y [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    }
}


# arm row, left to right: dummy, RU2A, RL1A, RU1B, RU1A, RL1B, RU2B, dummy
# the lower pair has the centroid of the upper four; it is joined at the top, the upper pairs at the bottom
lassign $size(arm) w l
set armend [expr {$l / 2.0 + 0.24}]
set xa 18.86
device weldo_divider rppd $xa 0 0 w $w l $l nx 8 guard 0 bar 0 doports 0
proc armx {i} {
    global xa armpitch
    return [expr {$xa + ($i - 3.5) * $armpitch}]
}

# step string, one column of 47 units from XSD1 at the bottom to XSD2 at the top
# position k holds XS(k), then XE(k - 31); tap k is the joint above position k
lassign $size(step) w l
set xs [expr {$xa + 17.86 + 1.0 + 3.68}]
proc stepy {k} {
    global steppitch
    return [expr {($k - 23) * $steppitch}]
}
proc tapy {k} {
    global steppitch
    return [expr {($k - 22.5) * $steppitch}]
}
for {set k 0} {$k <= 46} {incr k} {
    device weldo_divider rppd $xs [stepy $k] 0 w $w l $l guard 0 bar 0 doports 0
}
set stepend [expr {$l / 2.0 + 0.24}]

# joints TP1 to TE13, and TP0 and TE14 carried out to the tap rows
for {set k 1} {$k <= 44} {incr k} {
    rect metal1 [expr {$xs - 3.48}] [expr {[stepy $k] + $stepend - 0.145}] \
        [expr {$xs + 3.48}] [expr {[stepy [expr {$k + 1}]] - $stepend + 0.145}]
    rect metal2 [expr {$xs - 3.43}] [expr {[stepy $k] + $stepend - 0.185}] \
        [expr {$xs + 3.43}] [expr {[stepy [expr {$k + 1}]] - $stepend + 0.185}]
}
foreach {k y} [list 1 [expr {[tapy 0] - 0.2}] 45 [expr {[tapy 45] + 0.2}]] {
    set y0 [expr {[stepy $k] + ($k == 1 ? -$stepend : $stepend)}]
    rect metal1 [expr {$xs - 3.48}] $y0 [expr {$xs + 3.48}] $y
    rect metal2 [expr {$xs - 3.43}] $y0 [expr {$xs + 3.43}] $y
}


# switch tree: level n + 1 in column n, driven by bit n
# a switch sits at the mean height of the taps below it, with the even (A) one's gate on the
# column's left line and the odd (B) one's on the right; the drains of a pair meet on a Metal4 jog
lassign $size(switch) w l
set xc0 [expr {$xs + 7.6}]
proc colx {n} {
    global xc0 colpitch
    return [expr {$xc0 + $n * $colpitch}]
}
proc switchy {n i} {
    set span [expr {1 << $n}]
    return [tapy [expr {$i * $span + ($span - 1) / 2.0}]]
}
for {set n 0} {$n < 5} {incr n} {
    set x [colx $n]
    set jog [expr {$x + 1.6}]
    set count [expr {32 >> $n}]
    for {set i 0} {$i < $count} {incr i} {
        set y [switchy $n $i]
        device weldo_divider sg13_lv_nmos $x $y 0 w $w l $l nf 1 topc 1 botc 0 guard 0 doports 0
        square via2 [expr {$x - 0.255}] $y 0.1
        square via2 [expr {$x + 0.255}] $y 0.1
        if {$i % 2} {
            rect metal2 [expr {$x - 0.1}] [expr {$y + 1.98}] [expr {$x + 0.9}] [expr {$y + 2.27}]
        } else {
            rect metal2 [expr {$x - 0.9}] [expr {$y + 1.98}] [expr {$x + 0.1}] [expr {$y + 2.27}]
        }

        # source from the tap or the jog of the column before
        set from [expr {$n ? [colx [expr {$n - 1}]] + 1.45 : $xs + 2.85}]
        if {$n == 0 && $i == 15} {
            set from [expr {$xs - 1.15}]
        }
        rect metal3 $from [expr {$y - 0.15}] [expr {$x - 0.15}] [expr {$y + 0.15}]
        if {$n == 0} {
            square via2 [expr {$xs + 3.0}] $y 0.1
        } else {
            square via3 [expr {$x - $colpitch + 1.6}] $y 0.1
        }

        # drain to the jog
        rect metal3 [expr {$x + 0.15}] [expr {$y - 0.15}] [expr {$jog + 0.15}] [expr {$y + 0.15}]
        square via3 $jog $y 0.1
        if {$i % 2} {
            rect metal4 [expr {$jog - 0.15}] [expr {[switchy $n [expr {$i - 1}]] - 0.15}] \
                [expr {$jog + 0.15}] [expr {$y + 0.15}]
        }
    }
}


# decoder under the top edge: per bit a pull-down, and two inverters whose outputs end the
# column's gate lines, Dn on the left line and DnN on the right (D4N and D4 in column 4)
set yp [expr {$armend - 4.24}]
set yn [expr {$yp - 1.6}]
set ymid [expr {$yn + 0.8}]
set ypd [expr {$yn - 7.0}]

# inverter at x, gate contact left of the gate on the middle row
proc inverter {x} {
    global yn yp ymid size
    lassign $size(nmos) w l
    device weldo_divider sg13_lv_nmos $x $yn 0 w $w l $l nf 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0
    lassign $size(pmos) w l
    device weldo_divider sg13_lv_pmos $x $yp 0 w $w l $l nf 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0
    rect poly [expr {$x - 0.065}] [expr {$yn + 0.2}] [expr {$x + 0.065}] [expr {$yp - 0.3}]
    rect poly [expr {$x - 0.45}] [expr {$ymid - 0.15}] [expr {$x + 0.065}] [expr {$ymid + 0.15}]
    square pc [expr {$x - 0.3}] $ymid 0.08
    rect metal1 [expr {$x - 0.43}] [expr {$ymid - 0.18}] [expr {$x - 0.17}] [expr {$ymid + 0.18}]
    rect metal1 [expr {$x + 0.125}] [expr {$yn - 0.08}] [expr {$x + 0.415}] [expr {$yp + 0.08}]
    rect metal1 [expr {$x - 0.415}] [expr {$yn - 0.5}] [expr {$x - 0.155}] [expr {$yn + 0.08}]
    rect metal1 [expr {$x - 0.385}] [expr {$yp - 0.08}] [expr {$x - 0.125}] [expr {$yp + 0.7}]
}

lassign $size(pull) w l
for {set n 0} {$n < 5} {incr n} {
    set x [colx $n]
    set left [expr {$x - 1.085}]
    set right [expr {$x + 0.515}]

    # the first inverter (A) takes TRIMn, the second (B) takes A's output
    if {$n < 4} {
        set first $right
        set second $left
        set trim [expr {$x - 0.3}]
        set firstline [expr {$x + 0.8}]
    } else {
        set first $left
        set second $right
        set trim [expr {$x - 1.885}]
        set firstline [expr {$x - 0.8}]
    }
    inverter $left
    inverter $right

    # gate lines from the lowest switch of the column up to the outputs
    foreach side {-1 1} i {0 1} {
        set xl [expr {$x + $side * 0.8}]
        rect metal2 [expr {$xl - 0.1}] [expr {[switchy $n $i] + 1.98}] [expr {$xl + 0.1}] [expr {$ymid + 0.15}]
        square via1 $xl $ymid 0.1
    }

    # B's input from A's output line on Metal3
    vias [expr {$second - 0.3}] $ymid 1 3
    square via2 $firstline $ymid 0.1
    rect metal3 [expr {min($firstline, $second - 0.3) - 0.2}] [expr {$ymid - 0.15}] \
        [expr {max($firstline, $second - 0.3) + 0.2}] [expr {$ymid + 0.15}]

    # pull-down, upright: drain up to A's gate on Metal2, source down to the tie, gate on MID
    device weldo_divider sg13_lv_nmos $trim $ypd 90 w $w l $l nf 1 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0 doports 0
    rect metal1 [expr {$trim - 0.145}] [expr {$ypd + 5.09}] [expr {$trim + 0.145}] [expr {$ypd + 5.6}]
    square via1 $trim [expr {$ypd + 5.4}] 0.1
    rect metal2 [expr {$trim - 0.1}] [expr {$ypd + 5.25}] [expr {$trim + 0.1}] [expr {$ymid + 0.15}]
    square via1 $trim $ymid 0.1
    rect metal1 [expr {$trim - 0.15}] [expr {$ymid - 0.145}] [expr {$first - 0.3}] [expr {$ymid + 0.145}]
    rect metal1 [expr {$trim - 0.13}] [expr {$ypd - 6.2}] [expr {$trim + 0.13}] [expr {$ypd - 5.09}]
    rect poly [expr {$trim + 0.2}] [expr {$ypd - 0.15}] [expr {$trim + 0.65}] [expr {$ypd + 0.15}]
    square pc [expr {$trim + 0.5}] $ypd 0.08
    rect metal1 [expr {$trim + 0.37}] [expr {$ypd - 0.18}] [expr {$trim + 0.63}] [expr {$ypd + 0.18}]
    vias [expr {$trim + 0.5}] $ypd 1 3
    lappend trims $trim
}

# VSS rails of the inverters and the pull-downs, out to the tie strip; VOUT rail over the n-well tap
set xt [expr {$xs + 5.0}]
set xv [expr {[colx 4] + 2.2}]
tie $xt [expr {$yn - 1.1}] [expr {[colx 4] + 1.3}] [expr {$yn - 0.5}]
tie $xt [expr {$ypd - 6.5}] [expr {[colx 4] + 1.3}] [expr {$ypd - 5.9}]
rect nwell [expr {[colx 0] - 1.8}] [expr {$yp - 0.46}] [expr {[colx 4] + 1.3}] [expr {$yp + 1.61}]
rect nsd [expr {[colx 0] - 1.5}] [expr {$yp + 0.7}] [expr {[colx 4] + 1.0}] [expr {$yp + 1.3}]
rect nsc [expr {[colx 0] - 1.35}] [expr {$yp + 0.85}] [expr {[colx 4] + 0.85}] [expr {$yp + 1.15}]
rect metal1 [expr {[colx 0] - 1.5}] [expr {$yp + 0.7}] [expr {$xv + 0.3}] [expr {$yp + 1.3}]


# bleed, ten upright segments joined at alternate ends, VFB and TP15 at the bottom
lassign $size(bleed) w l n
set xb0 [expr {[colx 4] + 3.2}]
set bleedend [expr {$l / 2.0 + 0.24}]
set yb [expr {$bleedend - $armend}]
for {set k 0} {$k < $n} {incr k} {
    device weldo_divider rhigh [expr {$xb0 + $k * $segpitch}] $yb 0 w $w l $l guard 0 bar 0 doports 0
}
for {set k 0} {$k < $n - 1} {incr k} {
    set xa1 [expr {$xb0 + $k * $segpitch}]
    set xa2 [expr {$xa1 + $segpitch}]
    set s [expr {$k % 2 ? -1 : 1}]
    rect metal1 [expr {$xa1 - 0.23}] [expr {$yb + $s * ($l / 2.0 + 0.095)}] \
        [expr {$xa2 + 0.23}] [expr {$yb + $s * ($l / 2.0 + 0.385)}]
    rect metal2 [expr {$xa1 - 0.18}] [expr {$yb + $s * ($l / 2.0 + 0.055)}] \
        [expr {$xa2 + 0.18}] [expr {$yb + $s * ($l / 2.0 + 0.425)}]
}
set xb9 [expr {$xb0 + ($n - 1) * $segpitch}]
foreach x [list $xb0 $xb9] {
    rect metal2 [expr {$x - 0.18}] [expr {-$armend - 0.35}] [expr {$x + 0.18}] [expr {-$armend + 0.35}]
}

# VFB: the last jog runs down to the first segment
set jog [expr {[colx 4] + 1.6}]
rect metal4 [expr {$jog - 0.15}] [expr {-$armend - 0.15}] [expr {$jog + 0.15}] [expr {[switchy 4 0] + 0.15}]
rect metal4 [expr {$jog - 0.15}] [expr {-$armend - 0.15}] [expr {$xb0 + 0.15}] [expr {-$armend + 0.15}]
vias $xb0 [expr {-$armend}] 2 4

# feed-forward capacitor over the bleed at the height of TP15
# TP15 reaches its bottom plate on Metal5 from the string and goes on down to the last segment
lassign $size(cff) w l
set ring [list -0.6 [expr {-$armend - 4.86}] [expr {$xb9 + 2.05}] [expr {$armend + 4.86}]]
set xcap [expr {[lindex $ring 2] - 0.6 - $l / 2.0 - 0.6}]
set ycap [tapy 15]
device weldo_divider cap_cmim $xcap $ycap 0 w $w l $l doports 0
vias [expr {$xs - 1.0}] $ycap 2 5
rect metal5 [expr {$xs - 1.5}] [expr {$ycap - 0.5}] $xcap [expr {$ycap + 0.5}]
rect metal5 [expr {$xb9 - 0.5}] [expr {-$armend - 0.5}] [expr {$xb9 + 0.5}] $ycap
vias $xb9 [expr {-$armend}] 2 5

# VOUT on TopMetal1 along the top, from RU2B to the decoder and down to the top plate
vias [armx 6] $armend 2 6
rect metal6 [expr {[armx 6] - 1}] [expr {$armend - 1}] [expr {$xcap + 1}] [expr {$armend + 1}]
rect metal6 [expr {$xcap - 1}] $ycap [expr {$xcap + 1}] [expr {$armend + 1}]
vias $xv [expr {$yp + 1.0}] 1 6
rect metal6 [expr {$xv - 1}] [expr {$yp - 0.1}] [expr {$xv + 1}] $armend

# TE14 from RU1A's top, TP0 from RL1B's bottom, on Metal3
foreach i {4 5} k {45 0} sign {1 -1} {
    set x [armx $i]
    square via2 $x [expr {$sign * $armend}] 0.1
    rect metal3 [expr {$x - 0.15}] [expr {[tapy $k] - 0.15}] [expr {$x + 0.15}] [expr {$sign * $armend + $sign * 0.15}]
}
rect metal3 [expr {[armx 4] - 0.15}] [expr {[tapy 45] - 0.15}] [expr {$xs + 3.15}] [expr {[tapy 45] + 0.15}]
square via2 [expr {$xs + 3.0}] [tapy 45] 0.1
rect metal3 [expr {[armx 5] - 0.15}] [expr {[tapy 0] - 0.15}] [expr {$xs + 2.85}] [expr {[tapy 0] + 0.15}]

# joints: RU1 end to end, RU2 on Metal2 under the row, RL1 on Metal2 over it
rect metal1 [armx 3] [expr {-$armend - 0.145}] [armx 4] [expr {-$armend + 0.145}]
foreach i {1 6} {
    set x [armx $i]
    rect metal1 [expr {$x - 0.25}] [expr {-$armend - 1.75}] [expr {$x + 0.25}] [expr {-$armend}]
    square via1 $x [expr {-$armend - 1.5}] 0.1
}
rect metal2 [expr {[armx 1] - 0.2}] [expr {-$armend - 1.7}] [expr {[armx 6] + 0.2}] [expr {-$armend - 1.3}]
# tops of arm pieces a and b joined by a Metal2 line at height y
proc join_tops {a b y} {
    global armend
    foreach i [list $a $b] {
        set x [armx $i]
        rect metal1 [expr {$x - 0.25}] $armend [expr {$x + 0.25}] [expr {$y + 0.25}]
        square via1 $x $y 0.1
    }
    rect metal2 [expr {[armx $a] - 0.2}] [expr {$y - 0.2}] [expr {[armx $b] + 0.2}] [expr {$y + 0.2}]
}
set yjoint [expr {$armend + 2.0}]
join_tops 2 5 $yjoint

# MID: RU2A and RU1B tops joined on Metal2, then on Metal4 along the top to the pull-down gates
set ymidline [expr {$armend + 1.0}]
join_tops 1 3 $ymidline
vias [armx 3] $ymidline 2 4
set xm [expr {[colx 0] - 2.2}]
set ytop [expr {$armend + 2.2}]
rect metal4 [expr {[armx 3] - 0.15}] [expr {$ymidline - 0.15}] [expr {[armx 3] + 0.15}] [expr {$ytop + 0.15}]
rect metal4 [expr {[armx 3] - 0.15}] [expr {$ytop - 0.15}] [expr {$xm + 0.15}] [expr {$ytop + 0.15}]
rect metal4 [expr {$xm - 0.15}] [expr {$ypd - 0.15}] [expr {$xm + 0.15}] [expr {$ytop + 0.15}]
square via3 $xm $ypd 0.1
rect metal3 [expr {$xm - 0.15}] [expr {$ypd - 0.15}] [expr {[colx 4] - 1.185}] [expr {$ypd + 0.15}]


# substrate ring, VSS, and the tie strip between the string and the tree
lassign $ring rx1 ry1 rx2 ry2
tie $rx1 $ry1 [expr {$rx1 + 0.6}] $ry2
tie [expr {$rx2 - 0.6}] $ry1 $rx2 $ry2
tie $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}]
tie $rx1 [expr {$ry2 - 0.6}] $rx2 $ry2
tie [expr {$xt - 0.3}] $ry1 [expr {$xt + 0.3}] $ry2

# VSS ends: arm dummies and RL1A's bottom, the string's dummies
foreach i {0 7} {
    set x [armx $i]
    rect metal1 [expr {$x - 0.25}] $armend [expr {$x + 0.25}] [expr {$ry2 - 0.3}]
}
foreach i {0 2 7} {
    set x [armx $i]
    rect metal1 [expr {$x - 0.25}] [expr {$ry1 + 0.3}] [expr {$x + 0.25}] [expr {-$armend}]
}
foreach k {0 46} {
    set y [stepy $k]
    rect metal1 [expr {$xs - 3.48}] [expr {$y - $stepend - 0.145}] [expr {$xs + 3.48}] [expr {$y + $stepend + 0.145}]
}
rect metal1 [expr {$xs - 0.25}] [expr {$ry1 + 0.3}] [expr {$xs + 0.25}] [stepy 0]
rect metal1 [expr {$xs - 0.25}] [stepy 46] [expr {$xs + 0.25}] [expr {$ry2 - 0.3}]

# ports in the netlist's order
port_label VOUT metal6 [armx 6] $armend 1
port_label VFB metal4 $jog [expr {[switchy 4 0] - 2.0}] 2
port_label VSS metal1 [expr {$rx1 + 0.05}] 0 3
foreach n {0 1 2 3 4} trim $trims {
    port_label TRIM$n metal2 $trim [expr {$ymid - 1.0}] [expr {$n + 4}]
}

select top cell
gds write weldo_divider.magic.gds
quit -noprompt
