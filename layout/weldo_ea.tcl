# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> weldo_ea.tcl
# Magic leaves EXTBlock and nSD off its resistors, so make layout passes the GDS through resistor_marks.py

source [file join [file dirname [info script]] primitives.tcl]

# device sizes as in netlist/weldo_ea.spice: total width, length, fingers
array set size {
    XMP1  {4 4 1}
    XMP2  {48 4 12}
    XMIN  {64 2 16}
    XMM   {7.5 8 2}
    XMCS  {2.4 2 1}
    XMCA  {4 0.45 1}
    XMD1  {2 2 1}
    XMD2  {1 1 1}
    XMS1  {25 2 3}
    XMS2  {12.5 1 3}
    XMBF  {160 0.4 16}
    XMPU1 {20 2 4}
    XMB1  {20 1 4}
    XMPU2 {20 1 4}
}

# resistors as segments in series: width, segment length, segments; capacitor width and length
set size(XRG) {0.5 35.985 20}
set size(XRL) {0.5 34.75 6}
set size(XRF) {0.5 36.8 10}
set size(XCF) {36 36}

# grid and spacings
set track 0.6
set devgap 3.0
set rowgap 1.5
set trunkpitch 0.7
set segpitch 1.4
set left 1.0



# an item is {width halfheight belownets abovenets call}; the call draws it at x y and returns its taps
# a tap is {net side x y layer}, reached from its channel by a vertical stub on that layer
proc mos {type fw l nf strips gates body} {
    set p [expr {$l + 0.38}]
    set hw [expr {$nf * $p / 2 + 0.51}]
    set hh [expr {$fw / 2 + 0.59}]
    return [list [expr {2 * $hw}] $hh [concat $strips [list $body]] $gates \
        [list mosdraw $type $fw $l $nf $strips $gates $body]]
}

proc mosdraw {type fw l nf strips gates body xc yc} {
    set p [expr {$l + 0.38}]
    set hw [expr {$nf * $p / 2 + 0.51}]
    set hh [expr {$fw / 2 + 0.59}]
    device weldo_ea $type $xc $yc 0 w $fw l $l nf $nf guard 1 doports 0
    set taps {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf / 2.0) * $p}]
        set y [expr {$yc - $fw / 2 + 0.35}]
        square via2 $x $y 0.1
        lappend taps [list [lindex $strips $k] below $x $y metal3]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$xc + ($k - ($nf - 1) / 2.0) * $p}]
        lappend taps [list [lindex $gates $k] above $x [expr {$yc + $fw / 2 + 0.22}] metal2]

        # the unused lower gate contact is under the Metal2 minimum area on short gates
        set y [expr {$yc - $fw / 2 - 0.22}]
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] $y
    }

    # body contact on the guard ring's lower left corner
    set x [expr {$xc - $hw}]
    set y [expr {$yc - $hh}]
    square metal1 $x $y 0.15
    square via1 $x $y 0.1
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.1
    lappend taps [list $body below $x $y metal3]
    return $taps
}

# upright poly resistor segments side by side, joined at alternate ends
# an even count brings both ends out at the top
# the joints are doubled on Metal2, because the generator's Metal2 end pad alone is under the minimum area
proc bank {type w l n first last} {
    global segpitch
    return [list [expr {($n - 1) * $segpitch + 0.9}] [expr {$l / 2.0 + 0.61}] {} [list $first $last] \
        [list bankdraw $type $w $l $n $first $last]]
}

proc bankdraw {type w l n first last xc yc} {
    global segpitch
    set x0 [expr {$xc - ($n - 1) * $segpitch / 2.0}]
    for {set k 0} {$k < $n} {incr k} {
        device weldo_ea $type [expr {$x0 + $k * $segpitch}] $yc 0 w $w l $l guard 0 bar 0 doports 0
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [expr {$x0 + $k * $segpitch - 0.23}]
        set xb [expr {$x0 + ($k + 1) * $segpitch + 0.23}]
        set s [expr {$k % 2 ? 1 : -1}]
        foreach layer {metal1 metal2} {
            rect $layer $xa [expr {$yc + $s * ($l / 2.0 + 0.095)}] $xb [expr {$yc + $s * ($l / 2.0 + 0.385)}]
        }
    }
    set y [expr {$yc + $l / 2.0 + 0.24}]
    return [list [list $first above $x0 $y metal2] \
        [list $last above [expr {$x0 + ($n - 1) * $segpitch}] $y metal2]]
}

# resistor segments lying down in two stacks that meet at the middle, joined at the bottom
# both ends come out at the top of the middle, first on the left
proc stacks {type w l n first last} {
    global segpitch
    set m [expr {$n / 2}]
    return [list [expr {2 * $l + 2.72}] [expr {($m - 1) * $segpitch / 2.0 + 0.45}] {} [list $first $last] \
        [list stacksdraw $type $w $l $n $first $last]]
}

proc stacksdraw {type w l n first last xc yc} {
    global segpitch
    set m [expr {$n / 2}]
    set inner [expr {$l / 2.0 + 0.095}]
    set outer [expr {$l / 2.0 + 0.385}]
    set taps {}
    foreach side {-1 1} net [list $first $last] {
        set cx [expr {$xc + $side * ($l / 2.0 + 0.93)}]
        for {set k 0} {$k < $m} {incr k} {
            set y [expr {$yc + (($m - 1) / 2.0 - $k) * $segpitch}]
            device weldo_ea $type $cx $y 90 w $w l $l guard 0 bar 0 doports 0
            if {$k < $m - 1} {
                set s [expr {$k % 2 ? -$side : $side}]
                foreach layer {metal1 metal2} {
                    rect $layer [expr {$cx + $s * $inner}] [expr {$y - $segpitch - 0.23}] \
                        [expr {$cx + $s * $outer}] [expr {$y + 0.23}]
                }
            }
        }
        lappend taps [list $net above [expr {$cx - $side * ($l / 2.0 + 0.24)}] \
            [expr {$yc + ($m - 1) / 2.0 * $segpitch}] metal2]
    }
    set y [expr {$yc - ($m - 1) / 2.0 * $segpitch}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$xc - 0.835}] [expr {$y - 0.15}] [expr {$xc + 0.835}] [expr {$y + 0.15}]
    }
    return $taps
}

# MIM capacitor over a group of items, top plate reached on TopMetal1 and bottom plate on Metal5
proc covered {w l top bottom items} {
    global devgap
    set width [expr {-$devgap}]
    set hh [expr {$l / 2.0 + 0.6}]
    set below {}
    set above [list $top $bottom]
    foreach item $items {
        set width [expr {$width + [lindex $item 0] + $devgap}]
        set hh [expr {max($hh, [lindex $item 1])}]
        set below [concat $below [lindex $item 2]]
        set above [concat $above [lindex $item 3]]
    }
    return [list [expr {max($width, $w + 1.2)}] $hh $below $above \
        [list covereddraw $w $l $top $bottom $width $items]]
}

proc covereddraw {w l top bottom width items xc yc} {
    global devgap
    set taps {}
    set x [expr {$xc - $width / 2.0}]
    foreach item $items {
        set taps [concat $taps [{*}[lindex $item 4] [expr {$x + [lindex $item 0] / 2.0}] $yc]]
        set x [expr {$x + [lindex $item 0] + $devgap}]
    }
    device weldo_ea cap_cmim $xc $yc 0 w $w l $l doports 0
    set edge [expr {$yc + $l / 2.0 + 0.6}]
    set xb [expr {$xc - $w / 2.0 + 2}]
    rect metal5 [expr {$xb - 0.5}] [expr {$edge - 1}] [expr {$xb + 0.5}] $edge
    rect metal6 [expr {$xc - 1}] $yc [expr {$xc + 1}] $edge
    lappend taps [list $top above $xc $edge metal6] [list $bottom above $xb [expr {$edge - 0.5}] metal5]
    return $taps
}


# stage 1 mirror, ABBA over shared sources with D1 at both ends and HOLD alone in the middle
# it has no dummies: one beside a D1 end strip is a device from D1 to VSS, which LVS keeps
lassign [finger XMM] fw l nf
set mirror [mos sg13_lv_nmos $fw $l 4 {D1 VSS HOLD VSS D1} {D1 D1 D1 D1} VSS]

# strips and gates of a row of halves over a common source, a dummy finger at each end
# each half is h fingers, h even, that share their drains pairwise
proc halves {source h args} {
    set strips [list $source $source]
    set gates [list $source]
    foreach {gate drain} $args {
        for {set k 0} {$k < $h} {incr k 2} {
            lappend strips $drain $source
            lappend gates $gate $gate
        }
    }
    lappend strips $source
    lappend gates $source
    return [list $strips $gates]
}

# input pair, ABBA along one row in quarters of h fingers
lassign [finger XMIN] fw l nf
set h [expr {$nf / 2}]
lassign [halves TAIL $h VFB D1 VREF HOLD] strips gates
set pair1 [mos sg13_lv_pmos $fw $l [expr {2 * $h + 2}] $strips $gates TAIL]
lassign [halves TAIL $h VREF HOLD VFB D1] strips gates
set pair2 [mos sg13_lv_pmos $fw $l [expr {2 * $h + 2}] $strips $gates TAIL]

# tail mirror
lassign [finger XMP1] fw l nf
set tail1 [mos sg13_lv_pmos $fw $l $nf [alternate VOUT IB_EA $nf] [lrepeat $nf IB_EA] VOUT]
lassign [finger XMP2] fw l nf
set tail2 [mos sg13_lv_pmos $fw $l $nf [alternate VOUT TAIL $nf] [lrepeat $nf IB_EA] VOUT]

# stage 2 and buffer
lassign [finger XMCS] fw l nf
set cs [mos sg13_lv_nmos $fw $l $nf [alternate VSS Y $nf] [lrepeat $nf HOLD] VSS]
lassign [finger XMCA] fw l nf
set ca [mos sg13_hv_nmos $fw $l $nf [alternate N2 Y $nf] [lrepeat $nf VOUT] VSS]
lassign [finger XMD1] fw l nf
set d1 [mos sg13_hv_pmos $fw $l $nf [alternate VIN PA $nf] [lrepeat $nf PA] VIN]
lassign [finger XMD2] fw l nf
set d2 [mos sg13_hv_pmos $fw $l $nf [alternate PA IB_DRV $nf] [lrepeat $nf IB_DRV] PA]
lassign [finger XMS1] fw l nf
set s1 [mos sg13_hv_pmos $fw $l $nf [alternate VIN X $nf] [lrepeat $nf PA] VIN]
lassign [finger XMS2] fw l nf
set s2 [mos sg13_hv_pmos $fw $l $nf [alternate X N2 $nf] [lrepeat $nf IB_DRV] X]
lassign [finger XMBF] fw l nf
set bf [mos sg13_hv_pmos $fw $l $nf [alternate VG VSS $nf] [lrepeat $nf N2] VG]
lassign [finger XMPU1] fw l nf
set pu1 [mos sg13_hv_pmos $fw $l $nf [alternate VIN VG $nf] [lrepeat $nf PA] VIN]
lassign [finger XMPU2] fw l nf
set pu2 [mos sg13_hv_pmos $fw $l $nf [alternate VIN VG $nf] [lrepeat $nf IBF] VIN]
lassign [finger XMB1] fw l nf
set b1 [mos sg13_hv_pmos $fw $l $nf [alternate VIN IBUF $nf] [lrepeat $nf IBUF] VIN]

lassign $size(XRG) w l n
set rg [stacks rppd $w $l $n HOLD D1]
lassign $size(XRL) w l n
set rl [bank rppd $w $l $n N2 VSS]
lassign $size(XRF) w l n
set rf [bank rhigh $w $l $n IBUF IBF]
lassign $size(XCF) w l
set cf [covered $w $l IBF VIN [list $b1 $rf $pu2]]

# rows from the bottom up: the buffer under and beside the filter capacitor, stage 2, the gain resistor,
# then stage 1, so that N2 and HOLD stay short
# a row starts at the left edge, or has the item named by its first entry on the axis of stage 1
set axis 50.0
set rows [list \
    [list {} $cf $bf $rl $pu1] \
    [list 3 $d2 $d1 $s1 $cs $ca $s2] \
    [list 0 $rg] \
    [list 0 $mirror] \
    [list all $pair1 $pair2] \
    [list 0 $tail2 $tail1]]

# trunks on Metal5 left of the rows, with tracks in each channel in the same order
# HOLD runs on the axis of stage 1 instead, and N2 on a short trunk between the buffer and stage 2.
# IBUF goes outermost, because its coupling into PA and IB_DRV bypasses the IBUF filter and made
# the extracted loop ring near 4 MHz.
set trunkorder {HOLD N2 VSS VOUT Y X D1 TAIL VG PA IB_DRV IB_EA VFB VREF VIN IBF IBUF}
set ports {VIN VOUT VSS VREF VFB IB_EA IB_DRV IBUF HOLD N2 VG}

cellname rename (UNNAMED) weldo_ea
load weldo_ea

proc order {nets} {
    global trunkorder
    return [lsort -command {apply {{a b} {
        global trunkorder
        set i [lsearch $trunkorder $a]
        set j [lsearch $trunkorder $b]
        if {$i < 0} {set i 99}
        if {$j < 0} {set j 99}
        expr {$i - $j}
    }}} [lsort -unique $nets]]
}

# place rows, with a channel of tracks below each (Metal4) and above it (Metal3)
set y 0.0
set channels {}
foreach row $rows {
    set centre [lindex $row 0]
    set row [lrange $row 1 end]
    set hh 0
    set width [expr {-$devgap}]
    set below {}
    set above {}
    foreach item $row {
        set hh [expr {max($hh, [lindex $item 1])}]
        set width [expr {$width + [lindex $item 0] + $devgap}]
        set below [concat $below [lindex $item 2]]
        set above [concat $above [lindex $item 3]]
    }
    set below [order $below]
    set above [order $above]
    set yc [expr {$y + $rowgap + [llength $below] * $track + 0.6 + $hh}]

    set taps {}
    switch -- $centre {
        "" {set x $left}
        all {set x [expr {$axis - $width / 2}]}
        default {
            set x [expr {$axis - [lindex $row $centre 0] / 2}]
            foreach item [lrange $row 0 [expr {$centre - 1}]] {
                set x [expr {$x - [lindex $item 0] - $devgap}]
            }
        }
    }
    foreach item $row {
        set width [lindex $item 0]
        set taps [concat $taps [{*}[lindex $item 4] [expr {$x + $width / 2}] $yc]]
        set x [expr {$x + $width + $devgap}]
    }
    set k 0
    foreach net $below {
        dict set tracky $net [llength $channels] [expr {$yc - $hh - 0.6 - $k * $track}]
        incr k
    }
    lappend channels [list below $taps]
    set k 0
    foreach net $above {
        dict set tracky $net [llength $channels] [expr {$yc + $hh + 0.6 + $k * $track}]
        incr k
    }
    lappend channels [list above $taps]
    set y [expr {$yc + $hh + 0.6 + ([llength $above] - 1) * $track}]
}

# N2's trunk rises at the cascode's drain
set n2x {}
foreach t [lindex $channels 2 1] {
    if {[lindex $t 0] eq "N2" && [lindex $t 1] eq "below"} {
        lappend n2x [lindex $t 2]
    }
}
set n2x [tcl::mathfunc::min {*}$n2x]

# trunks for nets in more than one channel
set trunkx [dict create HOLD $axis N2 $n2x]
set k 0
foreach net $trunkorder {
    if {![dict exists $trunkx $net] && [dict exists $tracky $net] && [dict size [dict get $tracky $net]] > 1} {
        dict set trunkx $net [expr {-1.0 - $k * $trunkpitch}]
        incr k
    }
}

# stubs and tracks
dict for {net bychannel} $tracky {
    dict for {c yt} $bychannel {
        lassign [lindex $channels $c] side taps
        set xs {}
        foreach t $taps {
            lassign $t tnet tside x ty layer
            if {$tnet ne $net || $tside ne $side} continue
            stub $layer $x $ty $yt
            lappend xs $x
        }
        set layer [expr {$side eq "below" ? "metal4" : "metal3"}]
        if {[dict exists $trunkx $net]} {
            set xt [dict get $trunkx $net]
            lappend xs $xt
            vias $xt $yt [expr {$layer eq "metal3" ? 3 : 4}] 5
        }
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 0.4)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]
        rect $layer $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
    }
}
dict for {net xt} $trunkx {
    set ys [dict values [dict get $tracky $net]]
    rect metal5 [expr {$xt - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$xt + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# port labels, on the trunk where there is one
set index 1
foreach net $ports {
    set yt [tcl::mathfunc::min {*}[dict values [dict get $tracky $net]]]
    if {[dict exists $trunkx $net]} {
        set xt [dict get $trunkx $net]
        box values [snap $xt] [snap $yt] [snap $xt] [snap $yt]
        label $net c metal5
    } else {
        set c [lindex [dict keys [dict get $tracky $net]] 0]
        set yt [dict get $tracky $net $c]
        foreach t [lindex $channels $c 1] {
            if {[lindex $t 0] eq $net && [lindex $t 1] eq [lindex $channels $c 0]} {
                set xt [lindex $t 2]
                break
            }
        }
        box values [snap $xt] [snap $yt] [snap $xt] [snap $yt]
        label $net c [expr {[lindex $channels $c 0] eq "below" ? "metal4" : "metal3"}]
    }
    port make $index
    incr index
}

select top cell
gds write weldo_ea.magic.gds
quit -noprompt
