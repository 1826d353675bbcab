# WELDO_EA_GDS=out.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/weldo_ea.tcl
# Magic leaves EXTBlock and nSD off its resistors, so make layout passes the GDS through resistor_marks.py

# device sizes as in netlist/weldo_ea.spice: total width, length, fingers
array set size {
    XMP1  {2 2 1}
    XMP2  {24 2 12}
    XMIN  {20 1 4}
    XMM   {20 4 4}
    XMCS  {4 0.5 2}
    XMCA  {4 0.45 1}
    XMD1  {2 2 1}
    XMD2  {1 1 1}
    XMS1  {18 2 3}
    XMS2  {9 1 3}
    XMBF  {160 0.4 16}
    XMPU1 {20 2 4}
    XMB1  {20 1 4}
    XMPU2 {20 1 4}
}
# resistors width and length, capacitor width and length
set size(XRL) {0.5 237}
set size(XRF) {0.5 368}
set size(XCF) {36 36}

# grid and spacings
set track 0.6
set devgap 4.0
set rowgap 2.5
set trunkpitch 0.8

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

proc place {type x y orient args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    load weldo_ea
    getcell $cell $orient child 0 0 parent [snap $x] [snap $y]
}

# finger width, length and fingers of a netlist device
proc finger {name} {
    global size
    lassign $size($name) w l nf
    return [list [expr {double($w) / $nf}] $l $nf]
}

proc alternate {a b n} {
    set nets {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend nets [expr {$k % 2 ? $b : $a}]
    }
    return $nets
}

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
    place $type $xc $yc 0 w $fw l $l nf $nf guard 1 doports 0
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

# poly resistor laid on its side, both ends reached from above
proc res {type w l left right} {
    return [list [expr {$l + 1.0}] 0.5 {} [list $left $right] [list resdraw $type $w $l $left $right]]
}

proc resdraw {type w l left right xc yc} {
    place $type $xc $yc 90 w $w l $l guard 0 bar 0 doports 0
    set e [expr {$l / 2.0 + 0.24}]
    return [list [list $left above [expr {$xc - $e}] $yc metal2] \
        [list $right above [expr {$xc + $e}] $yc metal2]]
}

# MIM capacitor, top plate reached on TopMetal1 and bottom plate on Metal5
proc mim {w l top bottom} {
    return [list [expr {$w + 1.2}] [expr {$l / 2.0 + 2.0}] {} [list $top $bottom] [list mimdraw $w $l $top $bottom]]
}

proc mimdraw {w l top bottom xc yc} {
    place cap_cmim $xc $yc 0 w $w l $l doports 0
    set edge [expr {$yc + $l / 2.0 + 0.6}]
    set xb [expr {$xc - $w / 2.0 + 2}]
    rect metal5 [expr {$xb - 0.5}] [expr {$edge - 1}] [expr {$xb + 0.5}] $edge
    rect metal6 [expr {$xc - 1}] $yc [expr {$xc + 1}] $edge
    return [list [list $top above $xc $edge metal6] [list $bottom above $xb [expr {$edge - 0.5}] metal5]]
}

# vertical stub from a tap to its track: Metal3 tracks above a row, Metal4 below
proc stub {layer x y1 y2} {
    switch $layer {
        metal3 {
            set e [expr {$y2 > $y1 ? 0.15 : -0.15}]
            rect metal3 [expr {$x - 0.1}] [expr {$y1 - $e}] [expr {$x + 0.1}] [expr {$y2 + $e}]
            square via3 $x $y2 0.1
        }
        metal2 {
            rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y2 + ($y2 > $y1 ? 0.15 : -0.15)}]
            square via2 $x $y2 0.1
        }
        metal5 {
            rect metal5 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {$y2 + ($y2 > $y1 ? 0.5 : -0.5)}]
            square via4 $x $y2 0.1
            square metal4 $x $y2 0.2
            square via3 $x $y2 0.1
        }
        metal6 {
            rect metal6 [expr {$x - 1}] $y1 [expr {$x + 1}] [expr {$y2 + ($y2 > $y1 ? 1 : -1)}]
            square via5 $x $y2 0.31
            square metal5 $x $y2 0.5
            square via4 $x $y2 0.1
            square metal4 $x $y2 0.2
            square via3 $x $y2 0.1
        }
    }
}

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

# stage 1 mirror, ABBA
lassign [finger XMM] fw l nf
set h [expr {$nf / 2}]
lassign [halves VSS $h D1 D1 D1 HOLD D1 HOLD D1 D1] strips gates
set mirror [mos sg13_lv_nmos $fw $l [expr {4 * $h + 2}] $strips $gates VSS]

# input pair, each side in two halves crossed over two rows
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

lassign $size(XRL) w l
set rl [res rppd $w $l N2 VSS]
lassign $size(XRF) w l
set rf [res rhigh $w $l IBUF IBF]
lassign $size(XCF) w l
set cf [mim $w $l IBF VIN]

# rows from the bottom up, stage 2 between its resistor and stage 1 so that N2 and HOLD stay short
# each row starts at the left edge or has one item centred on the axis of stage 1
set axis [expr {[lindex $mirror 0] / 2}]
set rows [list \
    [list {} $rf $cf] \
    [list {} $rl] \
    [list {} $s2 $bf $pu1 $pu2 $s1 $d1 $d2 $b1] \
    [list 1 $ca $cs] \
    [list 0 $mirror] \
    [list 0 $pair1] \
    [list 0 $pair2] \
    [list 0 $tail2 $tail1]]

# trunks on Metal5 left of the rows, with tracks in each channel in the same order
# HOLD runs on the axis of stage 1 instead, and N2 goes nearest. IBUF goes outermost, because its coupling
# into PA and IB_DRV bypasses the IBUF filter and made the extracted loop ring near 4 MHz.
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
    set below {}
    set above {}
    foreach item $row {
        set hh [expr {max($hh, [lindex $item 1])}]
        set below [concat $below [lindex $item 2]]
        set above [concat $above [lindex $item 3]]
    }
    set below [order $below]
    set above [order $above]
    set yc [expr {$y + $rowgap + [llength $below] * $track + 0.6 + $hh}]

    set taps {}
    set x 0.0
    if {$centre ne ""} {
        set x [expr {$axis - [lindex $row $centre 0] / 2}]
        foreach item [lrange $row 0 [expr {$centre - 1}]] {
            set x [expr {$x - [lindex $item 0] - $devgap}]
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

# trunks for nets in more than one channel
set trunkx [dict create HOLD $axis]
set k 0
foreach net $trunkorder {
    if {$net ne "HOLD" && [dict exists $tracky $net] && [dict size [dict get $tracky $net]] > 1} {
        dict set trunkx $net [expr {-2.0 - $k * $trunkpitch}]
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
            if {$layer eq "metal3"} {
                square via3 $xt $yt 0.1
                square metal4 $xt $yt 0.2
            }
            square via4 $xt $yt 0.1
        }
        rect $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$yt - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$yt + 0.15}]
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
gds write $env(WELDO_EA_GDS)
quit -noprompt
