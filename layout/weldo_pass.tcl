# run from build/layout: magic -dnull -noconsole -rcfile <kit magicrc> weldo_pass.tcl

drc off
load weldo_pass -silent

# finger pitch, gap between active areas, ends of the generated Metal2 strips, rows and buses
# Active areas 0.5 um apart keep the thick-oxide layers of neighbours merged (TGO.e).
set pitch 0.98
set gap 0.5
set device_top 9.875
set device_bottom -10.065
set gate_bar {10.045 10.5}
set tie_row {10.9 11.5}
set bus {12.3 24.3}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200) / 200.0}] [expr {round($y1 * 200) / 200.0}] \
        [expr {round($x2 * 200) / 200.0}] [expr {round($y2 * 200) / 200.0}]
    paint $layer
}

proc label_port {name layer x y index} {
    box values $x $y $x $y
    label $name c $layer
    port make $index
}

# one generated cell for each finger count, every device with its gate contacts on top only
proc device {nf x} {
    global cells
    if {![info exists cells($nf)]} {
        box values 0 0 0 0
        set cells($nf) [magic::gencell_makecell sg13g2::sg13_hv_nmos w 20 l 0.6 nf $nf \
            guard 0 topc 1 botc 0 viagate 0 doports 0]
        load weldo_pass
    }
    box values $x 0 $x 0
    getcell $cells($nf) child 0 0 parent $x 0
}

proc strip_x {xc nf k} {
    global pitch
    return [expr {$xc + ($k - $nf / 2.0) * $pitch}]
}

# Metal2 and Metal3 over a source or drain strip, stitched by Via2, from y1 to y2
proc strip {x width y1 y2} {
    set h [expr {$width / 2.0}]
    rect metal2 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    rect metal3 [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.25}] [expr {$x + 0.1}] [expr {$y2 - 0.25}]
}

# row from left to right: dummy, seven pass devices, sense, eight pass devices, dummy, clamp
set row {dummy 2}
for {set k 1} {$k <= 7} {incr k} {lappend row pass 10}
lappend row sense 1
for {set k 8} {$k <= 15} {incr k} {lappend row pass 10}
lappend row dummy 2 clamp1 2 clamp2 2 clamp3 2

set x 0.0
set centres {}
foreach {kind nf} $row {
    set half [expr {$nf * $pitch / 2 + 0.15}]
    set x [expr {$x + $half}]
    device $nf $x
    lappend centres $kind $nf $x
    set x [expr {$x + $half + $gap}]
}
set right [expr {$x - $gap}]

# strip metal, sized from SG13G2 Process Specification, section 2.15 (11 years at 105 C):
# Metal2 to Metal5 carry 2 mA/um and 0.6 mA up to 0.3 um, Metal1 0.36 mA up to 0.36 um.
# A finger carries 1 mA in the 150 mA peak and 0.4 mA at the 60 mA limit, an inner strip twice that.
# Inner strips are 0.7 um on Metal2 and Metal3 (2.8 mA), outer strips 0.3 um (1.2 mA).
lassign $bus bus_low bus_high
set pass_left {}
foreach {kind nf xc} $centres {
    if {$kind ne "pass" && $kind ne "sense"} continue
    if {$pass_left eq ""} {set pass_left [expr {$xc - $nf * $pitch / 2 - 0.15}]}
    set pass_right [expr {$xc + $nf * $pitch / 2 + 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip_x $xc $nf $k]
        set width [expr {$k == 0 || $k == $nf ? 0.3 : 0.7}]
        if {$k % 2 == 0} {
            strip $sx $width [expr {-$bus_low - 1.0}] $device_top
        } elseif {$kind eq "sense"} {
            set sense_x $sx
            strip $sx 0.3 $device_bottom $bus_high
        } else {
            strip $sx $width $device_bottom [expr {$bus_low + 1.0}]
        }
    }
}

# gate bar across the pass and sense devices
lassign $gate_bar gate_low gate_high
rect metal1 $pass_left $gate_low $pass_right $gate_high

# substrate ties above and below the row, within 11 um of every N+ area (LU.b)
lassign $tie_row tie_low tie_high
foreach sign {1 -1} {
    set y1 [expr {$sign * $tie_low}]
    set y2 [expr {$sign * $tie_high}]
    rect psd -1.0 $y1 [expr {$right + 1.0}] $y2
    rect metal1 -1.0 $y1 [expr {$right + 1.0}] $y2
    set middle [expr {($y1 + $y2) / 2}]
    rect psc -0.85 [expr {$middle - 0.15}] [expr {$right + 0.85}] [expr {$middle + 0.15}]
}

# dummies: strips and gates shorted to both tie rows on Metal1
foreach {kind nf xc} $centres {
    if {$kind ne "dummy"} continue
    set half [expr {$nf * $pitch / 2 + 0.15}]
    rect metal1 [expr {$xc - $half}] 9.7 [expr {$xc + $half}] $tie_high
    rect metal1 [expr {$xc - $half}] [expr {-$tie_high}] [expr {$xc + $half}] -9.9
}

# clamp: each device's gate joined to its middle strip, which is its drain
foreach {kind nf xc} $centres {
    if {![string match clamp* $kind]} continue
    set clamp($kind) $xc
    rect metal1 [expr {$xc - 0.77}] $gate_low [expr {$xc + 0.77}] $gate_high
    rect metal1 [expr {$xc - 0.15}] 9.7 [expr {$xc + 0.15}] $gate_low
}

# VG to the first clamp on Metal2 over the dummy
set via_x [expr {$pass_right - 0.15}]
rect via1 [expr {$via_x - 0.1}] 10.2 [expr {$via_x + 0.1}] 10.4
rect metal2 [expr {$via_x - 0.15}] 10.15 [expr {$clamp(clamp1) + 0.1}] 10.55
rect metal2 [expr {$clamp(clamp1) - 0.1}] $device_top [expr {$clamp(clamp1) + 0.1}] 10.55

# C1: first clamp's source strips to the second clamp's drain on Metal2 below the row
set x1 [strip_x $clamp(clamp1) 2 0]
set x2 [strip_x $clamp(clamp1) 2 2]
foreach sx [list $x1 $x2 $clamp(clamp2)] {
    rect metal2 [expr {$sx - 0.1}] -10.6 [expr {$sx + 0.1}] $device_bottom
}
rect metal2 [expr {$x1 - 0.1}] -10.6 [expr {$clamp(clamp2) + 0.1}] -10.3

# C2: second clamp's source strips to the third clamp's drain on Metal3
set x1 [strip_x $clamp(clamp2) 2 0]
set x2 [strip_x $clamp(clamp2) 2 2]
foreach sx [list $x1 $x2 $clamp(clamp3)] {
    rect metal3 [expr {$sx - 0.1}] -10.6 [expr {$sx + 0.1}] $device_top
    rect via2 [expr {$sx - 0.1}] -9.8 [expr {$sx + 0.1}] 9.6
}
rect metal3 [expr {$x1 - 0.1}] -10.6 [expr {$clamp(clamp3) + 0.1}] -10.3

# third clamp's source strips down to the VOUT bus
foreach k {0 2} {
    set sx [strip_x $clamp(clamp3) 2 $k]
    rect metal2 [expr {$sx - 0.1}] [expr {-$bus_low - 1.0}] [expr {$sx + 0.1}] $device_bottom
    rect via2 [expr {$sx - 0.1}] [expr {-$bus_low - 0.9}] [expr {$sx + 0.1}] [expr {-$bus_low - 0.1}]
}

# buses, sized from SG13G2 Process Specification, section 2.15 (11 years at 105 C):
# TopMetal1 carries 15 mA/um and TopMetal2 16 mA/um, so 12 um takes the 150 mA peak on either.
# A pass device's 10 mA peak needs 25 Via3 and Via4 at 0.4 mA and 8 TopVia1 at 1.4 mA, and the
# arrays drawn hold many times that.
proc bus_stack {x1 y1 x2 y2 layers} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach {lower upper via inset} {metal3 metal4 via3 0.1 metal4 metal5 via4 0.1 metal5 metal6 via5 0.35 metal6 metal7 via6 0.05} {
        if {[lsearch $layers $lower] >= 0 && [lsearch $layers $upper] >= 0} {
            rect $via [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        }
    }
}

# VIN above, through to TopMetal2; ISENSE leaves upward through a gap in its Metal3
set gap_left [expr {$sense_x - 1.3}]
set gap_right [expr {$sense_x + 1.3}]
bus_stack $pass_left $bus_low $gap_left $bus_high metal3
bus_stack $gap_right $bus_low $pass_right $bus_high metal3
rect via3 [expr {$pass_left + 0.1}] [expr {$bus_low + 0.1}] [expr {$gap_left - 0.1}] [expr {$bus_high - 0.1}]
rect via3 [expr {$gap_right + 0.1}] [expr {$bus_low + 0.1}] [expr {$pass_right - 0.1}] [expr {$bus_high - 0.1}]
bus_stack $pass_left $bus_low $pass_right $bus_high {metal4 metal5 metal6 metal7}

# VOUT below, through to TopMetal1
set vout_right [expr {$clamp(clamp3) + 1.2}]
bus_stack $pass_left [expr {-$bus_high}] $vout_right [expr {-$bus_low}] {metal3 metal4 metal5 metal6}

# ports, on the edges of the via arrays so that each label stays on its metal
label_port VIN metal7 [expr {($pass_left + $pass_right) / 2}] [expr {$bus_high - 0.02}] 1
label_port VG metal2 [expr {($pass_right + $clamp(clamp1)) / 2}] 10.35 2
label_port VOUT metal6 [expr {($pass_left + $vout_right) / 2}] [expr {-$bus_high + 0.1}] 3
label_port VSS metal1 0 [expr {$tie_high - 0.02}] 4
label_port ISENSE metal3 $sense_x [expr {$bus_high - 0.1}] 5

select top cell
gds write weldo_pass.magic.gds
quit -noprompt
