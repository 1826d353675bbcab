# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> weldo_bias.tcl
# make adds the resistor marker layers that Magic leaves out

source [file join [file dirname [info script]] primitives.tcl]

# device sizes as in netlist/weldo_bias.spice: total width, length, fingers
array set size {
    XMP1  {4 4 1}
    XMPC1 {8 2 2}
    XMNC1 {16 8 4}
    XMN1  {8 4 2}
    XMN2  {64 4 16}
    XMS1  {0.5 40 1}
    XMS3  {4 1 1}
    XMS4  {1 1 1}
    XMO1  {8 4 2}
    XMC1  {4 1 1}
    XMC3  {16 8 4}
    XMO6  {0.5 5 1}
}

# resistors as segments in series: width, segment length, segments
set size(XRB) {1 12.5 16}
set size(XRN) {0.5 12.5 8}
set size(XRF) {0.5 12.265 30}
set size(XCST) {10 10}
set size(XCF) {40 40}

# grid and spacings
set track 0.6
set devgap 3.0
set rowgap 1.5
set trunkpitch 0.7
set left 1.0



# an item is {width halfheight belownets abovenets call}; the call draws it at x y and returns its taps
# a tap is {net side x y layer}, reached from its channel by a vertical stub on that layer
# the generator's strips on a gate under 1 um wide are under the Metal2 minimum area,
# so such a device has one finger and its strips are widened outwards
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
    set narrow [expr {$fw < 1}]
    device weldo_bias $type $xc $yc 0 w $fw l $l nf $nf guard 1 doports 0
    set taps {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf / 2.0) * $p}]
        if {$narrow} {
            set y $yc
            set s [expr {$k ? 1 : -1}]
            rect metal2 [expr {$x - $s * 0.1}] [expr {$y - 0.22}] [expr {$x + $s * 0.35}] [expr {$y + 0.22}]
        } else {
            set y [expr {$yc - $fw / 2 + 0.35}]
        }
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
# a dummy segment at each end, when asked for, has both ends on the dummy net
# the joints are doubled on Metal2, because the generator's Metal2 end pad alone is under the minimum area
proc bank {type w l n first last {dummy ""}} {
    set pitch [expr {$w + 0.9}]
    set total [expr {$dummy eq "" ? $n : $n + 2}]
    set above [list $first $last]
    if {$dummy ne ""} {
        lappend above $dummy
    }
    return [list [expr {($total - 1) * $pitch + $w + 0.4}] [expr {$l / 2.0 + 0.61}] {} $above \
        [list bankdraw $type $w $l $n $first $last $dummy]]
}

proc bankdraw {type w l n first last dummy xc yc} {
    set pitch [expr {$w + 0.9}]
    set pad [expr {$w / 2.0 + 0.02}]
    set total [expr {$dummy eq "" ? $n : $n + 2}]
    set x0 [expr {$xc - ($total - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $total} {incr k} {
        device weldo_bias $type [expr {$x0 + $k * $pitch}] $yc 0 w $w l $l guard 0 bar 0 doports 0
    }
    set taps {}
    if {$dummy ne ""} {
        foreach x [list $x0 [expr {$x0 + ($total - 1) * $pitch}]] {
            rect metal2 [expr {$x - 0.15}] [expr {$yc - $l / 2.0 - 0.2}] [expr {$x + 0.15}] [expr {$yc + $l / 2.0 + 0.2}]
            lappend taps [list $dummy above $x [expr {$yc + $l / 2.0 + 0.24}] metal2]
        }
        set x0 [expr {$x0 + $pitch}]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [expr {$x0 + $k * $pitch - $pad}]
        set xb [expr {$x0 + ($k + 1) * $pitch + $pad}]
        set s [expr {$k % 2 ? 1 : -1}]
        foreach layer {metal1 metal2} {
            rect $layer $xa [expr {$yc + $s * ($l / 2.0 + 0.095)}] $xb [expr {$yc + $s * ($l / 2.0 + 0.385)}]
        }
    }
    set y [expr {$yc + $l / 2.0 + 0.24}]
    lappend taps [list $first above $x0 $y metal2] \
        [list $last above [expr {$x0 + ($n - 1) * $pitch}] $y metal2]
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
    device weldo_bias cap_cmim $xc $yc 0 w $w l $l doports 0
    set edge [expr {$yc + $l / 2.0 + 0.6}]
    set xb [expr {$xc - $w / 2.0 + 2}]
    rect metal5 [expr {$xb - 0.5}] [expr {$edge - 1}] [expr {$xb + 0.5}] $edge
    rect metal6 [expr {$xc - 1}] $yc [expr {$xc + 1}] $edge
    lappend taps [list $top above $xc $edge metal6] [list $bottom above $xb [expr {$edge - 0.5}] metal5]
    return $taps
}


# multiplier, 8:1 on a common centroid: N2 in halves either side of the mirror array
lassign [finger XMN2] fw l nf
set h [expr {$nf / 2}]
set n2a [mos sg13_hv_nmos $fw $l $h [alternate RS NA2 $h] [lrepeat $h NB] VSS]
set n2b [mos sg13_hv_nmos $fw $l $h [alternate RS NA2 $h] [lrepeat $h NB] VSS]

# mirror array over shared sources, N1 at the centre and each output split about it
# IB_DRV's sink takes the outer fingers, and the dummies beyond them are shorted to its drain, gate too,
# because LVS drops a dummy only when all three terminals are on one net
lassign [finger XMO1] fw l nf
set array [mos sg13_hv_nmos $fw $l 14 \
    {O2 O2 VSS O3 VSS O1 VSS NA1 VSS O4 VSS O5 VSS O2 O2} \
    {O2 NBF NB NB NB NB NB NB NB NB NB NB NBF O2} VSS]

# cascodes
lassign [finger XMNC1] fw l nf
set nc1 [mos sg13_hv_nmos $fw $l $nf [alternate NA1 NB $nf] [lrepeat $nf NC] VSS]
set nc2 [mos sg13_hv_nmos $fw $l $nf [alternate NA2 PC $nf] [lrepeat $nf NC] VSS]
lassign [finger XMC3] fw l nf
set c2 [mos sg13_hv_nmos $fw $l $nf [alternate O2 IB_DRV $nf] [lrepeat $nf NC] VSS]
set c3 [mos sg13_hv_nmos $fw $l $nf [alternate O3 IB_ILIM $nf] [lrepeat $nf NC] VSS]
set c4 [mos sg13_hv_nmos $fw $l $nf [alternate O4 IB_WIN $nf] [lrepeat $nf NC] VSS]
set c5 [mos sg13_hv_nmos $fw $l $nf [alternate O5 IB_START $nf] [lrepeat $nf NC] VSS]
lassign [finger XMC1] fw l nf
set c1 [mos sg13_hv_nmos $fw $l $nf {O1 IB_EA} NC VSS]

# p mirror on a shared source, its cascodes either side
lassign [finger XMP1] fw l nf
set pair [mos sg13_hv_pmos $fw $l 2 {PA1 VIN PA2} {PG PG} VIN]
lassign [finger XMPC1] fw l nf
set pc1 [mos sg13_hv_pmos $fw $l $nf [alternate PA1 NC $nf] [lrepeat $nf PC] VIN]
set pc2 [mos sg13_hv_pmos $fw $l $nf [alternate PA2 PG $nf] [lrepeat $nf PC] VIN]

# start-up: the pull-up pair, the kick devices under their capacitor
lassign [finger XMS1] fw l nf
set s1 [mos sg13_hv_pmos $fw $l 1 {VIN ST1} VSS VIN]
set s2 [mos sg13_hv_pmos $fw $l 1 {ST1 ST} VSS VIN]
lassign [finger XMS3] fw l nf
set s3 [mos sg13_hv_nmos $fw $l 1 {ST VSS} NB VSS]
lassign [finger XMS4] fw l nf
set s45 [mos sg13_hv_nmos $fw $l 2 {NBF PC NB} {ST ST} VSS]
lassign $size(XCST) w l
set cst [covered $w $l ST VSS [list $s3 $s45]]
lassign [finger XMO6] fw l nf
set o6 [mos sg13_hv_nmos $fw $l 1 {VREF VSS} NB VSS]

lassign $size(XRB) w l n
set rb [bank rppd $w $l $n RS VSS VSS]
lassign $size(XRN) w l n
set rn [bank rhigh $w $l $n NC NB]
set rp [bank rhigh $w $l $n PG PC]
lassign $size(XRF) w l n
set rf [bank rhigh $w $l $n NB NBF]

# rows from the bottom up: resistors and the kick, the NB row, the cascodes, the p side
# XRP sits in the p side's row, which keeps PG and PC out of the channel above the resistors
set rows [list \
    [list $rb $rn $rf $cst $o6] \
    [list $n2a $array $n2b] \
    [list $c2 $nc1 $nc2 $c1] \
    [list $c3 $c4 $c5] \
    [list $s1 $s2 $pc1 $pair $pc2 $rp]]

# trunks on Metal5 left of the rows, with tracks in each channel in the same order
# VSS runs innermost, where the filter capacitor's bottom plate meets it, and NBF next,
# where the top plate's TopMetal1 lands on it
# the quiet core nets keep to the VSS side and the nets that follow VIN to the outside, behind VIN:
# the multiplier's loop gain is near one, so a few fF from VIN's side into NB or NC costs PSR,
# and so does capacitance from PC to VSS, which keeps PC from following VIN through XRP
set trunkorder {VSS NBF NB NC NA1 NA2 RS VREF O1 O2 O3 O4 O5
    IB_EA IB_DRV IB_ILIM IB_WIN IB_START ST VIN PC PG PA1 PA2 ST1}
set quiet {NBF NB NC NA1 NA2 RS VREF}
set loud {VIN PC PG PA1 PA2 ST1}
set ports {VIN VSS VREF IB_EA IB_DRV IB_ILIM IB_WIN IB_START}

cellname rename (UNNAMED) weldo_bias
load weldo_bias

# shield tracks in a channel: VIN inside the first net that follows it, where others share the channel,
# and VSS outside the last quiet net, where ST or a net that follows VIN would be next
# ST sits between the two, since at rest it is held near VSS and would load PC as VSS does
# an above channel that ends on a quiet net is closed with VSS too, since the next row's channel
# below ends on the nets that follow VIN
proc shielded {nets side} {
    global quiet loud
    set first -1
    set last -1
    set others 0
    set k 0
    foreach net $nets {
        if {$net in $loud} {
            if {$first < 0} {
                set first $k
            }
        } else {
            incr others
        }
        if {$net in $quiet} {
            set last $k
        }
        incr k
    }
    if {$first >= 0 && $others && "VIN" ni $nets} {
        set nets [linsert $nets $first "VIN shield"]
    }
    set next [lindex $nets [expr {$last + 1}]]
    if {$last >= 0 && ($next eq "ST" || $next in $loud || $next eq "VIN shield")} {
        set nets [linsert $nets [expr {$last + 1}] "VSS shield"]
    }
    if {$side eq "above" && [lindex $nets end] in $quiet} {
        lappend nets "VSS shield"
    }
    return $nets
}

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

# track heights of a channel's nets, and of its shield tracks apart
proc tracks {entries channel first step} {
    global tracky shieldy
    set k 0
    foreach entry $entries {
        set yt [expr {$first + $k * $step}]
        lassign $entry net shield
        if {$shield eq ""} {
            dict set tracky $net $channel $yt
        } else {
            dict lappend shieldy $net [list $channel $yt]
        }
        incr k
    }
}

# rows centred on one axis
set widest 0
foreach row $rows {
    set width [expr {-$devgap}]
    foreach item $row {
        set width [expr {$width + [lindex $item 0] + $devgap}]
    }
    set widest [expr {max($widest, $width)}]
}
set axis [expr {$left + $widest / 2}]

# place rows, with a channel of tracks below each (Metal4) and above it (Metal3)
set y 0.0
set channels {}
set rowspan {}
set shieldy [dict create]
foreach row $rows {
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
    set below [shielded [order $below] below]
    set above [shielded [order $above] above]
    set bottom [expr {$y + $rowgap}]
    set yc [expr {$bottom + [llength $below] * $track + 0.6 + $hh}]

    set taps {}
    set x [expr {$axis - $width / 2}]
    foreach item $row {
        set width [lindex $item 0]
        set taps [concat $taps [{*}[lindex $item 4] [expr {$x + $width / 2}] $yc]]
        set x [expr {$x + $width + $devgap}]
    }
    tracks $below [llength $channels] [expr {$yc - $hh - 0.6}] [expr {-$track}]
    lappend channels [list below $taps]
    tracks $above [llength $channels] [expr {$yc + $hh + 0.6}] $track
    lappend channels [list above $taps]
    set y [expr {$yc + $hh + 0.6 + ([llength $above] - 1) * $track}]
    lappend rowspan [list $bottom $y]
}

# trunks for nets in more than one channel, shields counted
set trunkx [dict create]
set k 0
foreach net $trunkorder {
    set n [expr {[dict exists $tracky $net] ? [dict size [dict get $tracky $net]] : 0}]
    if {[dict exists $shieldy $net]} {
        incr n [llength [dict get $shieldy $net]]
    }
    if {$n > 1} {
        dict set trunkx $net [expr {-1.0 - $k * $trunkpitch}]
        incr k
    }
}

# stubs and tracks
set reach [dict create]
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
        if {![dict exists $reach $c] || [dict get $reach $c] < $x2} {
            dict set reach $c $x2
        }
    }
}

# VSS on Metal3 between close strips of a quiet net and a net that follows VIN, down to the VSS track
# the start-up switches share PC between NB and NBF, whose stubs would otherwise run together to the channel
for {set c 0} {$c < [llength $channels]} {incr c} {
    lassign [lindex $channels $c] side taps
    if {$side ne "below" || ![dict exists $tracky VSS $c]} continue
    foreach a $taps {
        lassign $a anet aside xa ya
        if {$aside ne "below" || $anet ni $quiet} continue
        foreach b $taps {
            lassign $b bnet bside xb yb
            if {$bside ne "below" || $bnet ni $loud || abs($xb - $xa) > 2} continue
            set x [expr {($xa + $xb) / 2.0}]
            set yt [dict get $tracky VSS $c]
            rect metal3 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {min($ya, $yb)}]
            vias $x $yt 3 4
        }
    }
}

# shields from their trunk to the channel's far end
dict for {net list} $shieldy {
    set xt [dict get $trunkx $net]
    foreach shield $list {
        lassign $shield c yt
        set layer [expr {[lindex $channels $c 0] eq "below" ? "metal4" : "metal3"}]
        vias $xt $yt [expr {$layer eq "metal3" ? 3 : 4}] 5
        rect $layer [expr {$xt - 0.15}] [expr {$yt - 0.15}] [dict get $reach $c] [expr {$yt + 0.15}]
        dict set tracky $net shield$c $yt
    }
}

# filter capacitor over the NB row and the cascodes, clear of the trunks
# the bottom plate meets the VSS trunk on Metal5, and the top plate the NBF trunk on TopMetal1
# the TopVia1 pad on the NBF trunk clears the trunks either side by 0.24 um
lassign $size(XCF) w l
set capx [expr {$w / 2.0 + 0.6}]
set capy [expr {[lindex $rowspan 1 0] + $l / 2.0 + 0.6}]
device weldo_bias cap_cmim $capx $capy 0 w $w l $l doports 0
set xt [dict get $trunkx VSS]
set ys [expr {$capy - $l / 4.0}]
rect metal5 [expr {$xt - 0.15}] [expr {$ys - 1}] 0.6 [expr {$ys + 1}]
dict set tracky VSS cap $ys
set xt [dict get $trunkx NBF]
set ys [expr {$capy + $l / 4.0}]
rect metal6 [expr {$xt - 1}] [expr {$ys - 1}] $capx [expr {$ys + 1}]
square via5 $xt $ys 0.31
dict set tracky NBF cap $ys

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
gds write weldo_bias.magic.gds
quit -noprompt
