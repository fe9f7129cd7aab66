# threshold tap in equal units of res_high_po_0p69, upper and lower arm
set tap_upper 46
set tap_lower 42
set tap_unit 4.775

# bias mirror fingers left to right between the end dummies: B for XMB, U for XMU, R for XMRU
set mirror_order {R R R U R B R R U R R R}

# follower halves left to right between the end dummies, replica outside so that div stays short
set follower_order {XMRF1 XMF1 XMF2 XMRF2}

# channel tracks from the bottom, the nets shared by the two bands
set track_order {RST rstb pb REPL hraw div VSS tap VREF hmid hlow HOLD}

# start from an empty folder, so that no cell of an earlier run is loaded
file delete -force build/layout/det
file mkdir build/layout/det
cd build/layout/det
snap internal

proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# a kit device centred at x y
proc device {type name x y args} {
    set params [sky130::${type}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $x] - ($x2 - $x1) / 2}] [expr {[u $y] - ($y2 - $y1) / 2}]
    select clear
}

proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via34 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# metal2 from a point already on metal2 to the net's channel track; every drop is kept so
# that the tracks can be drawn to span them and crossings of different nets caught
proc drop {net x y} {
    global drops track_y
    set yt $track_y($net)
    rect metal2 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $yt
    via23 $x $yt
    lappend drops [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}

# a resistor contact taken down past its guard ring on metal3, then dropped
proc exit_down {net x y bottom} {
    via12 $x $y
    via23 $x $y
    rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $bottom
    via23 $x $bottom
    drop $net $x $bottom
}

# heights
set rail {0 1.5}
set ym_mirror 6.0
set ym_follower 9.4
set track_pitch 1.2
set track_base 18.0
set index 0
foreach net $track_order {
    set track_y($net) [expr {$track_base + $index * $track_pitch}]
    incr index
}
set band_bottom [expr {$track_base + [llength $track_order] * $track_pitch + 1.6}]
set drops {}

load det
edit

# bias mirror, unit fingers of 6/6 each in its own ring
set wm 6.0
set pitch_mirror 7.9
set x0 [expr {1.0 + 3.98}]
set order [concat D $mirror_order D]
set drain_net [dict create B pb U hraw R REPL]
set gate_xs {}
set index 0
foreach role $order {
    set x [expr {$x0 + $index * $pitch_mirror}]
    set y $ym_mirror
    device sky130_fd_pr__pfet_01v8_lvt M$index $x $y w $wm l 6 nf 1 viagb 100
    set xs [expr {$x - 3.145}]
    set xd [expr {$x + 3.145}]
    set half [expr {$wm / 2.0}]

    # ring into the rail
    rect metal1 [expr {$x - 2.5}] [expr {$y - $half - 0.9}] [expr {$x + 2.5}] [lindex $rail 1]

    # source, and for a dummy the drain too, down into the rail
    set stripes [expr {$role eq "D" ? [list $xs $xd] : [list $xs]}]
    foreach sx $stripes {
        rect metal1 [expr {$sx - 0.13}] [expr {$y - $half}] [expr {$sx + 0.13}] [expr {$y - 0.17}]
        rect via1 [expr {$sx - 0.13}] [expr {$y - $half + 0.03}] [expr {$sx + 0.13}] [expr {$y - 0.2}]
        rect metal2 [expr {$sx - 0.25}] [expr {$y - 0.17}] [expr {$sx + 0.25}] 0.75
    }

    if {$role eq "D"} {
        # dummy gate to the ring
        rect metal1 [expr {$x - 2.5}] [expr {$y - $half - 0.8}] [expr {$x + 2.5}] [expr {$y - $half - 0.3}]
    } else {
        rect metal1 [expr {$xd - 0.13}] [expr {$y + 0.17}] [expr {$xd + 0.13}] [expr {$y + $half}]
        rect via1 [expr {$xd - 0.13}] [expr {$y + 0.2}] [expr {$xd + 0.13}] [expr {$y + $half - 0.03}]
        rect metal2 [expr {$xd - 0.25}] [expr {$y + 0.17}] [expr {$xd + 0.25}] [expr {$y + $half}]
        drop [dict get $drain_net $role] $xd [expr {$y + 0.2}]
        lappend gate_xs $x
        if {$role eq "B"} {
            set xb $x
        }
    }
    incr index
}
set mirror_right [expr {$x0 + ($index - 1) * $pitch_mirror + 3.98}]

# one gate bar over every active finger
set ybar [expr {$ym_mirror + $wm / 2.0 + 0.205}]
rect metal1 [expr {[lindex $gate_xs 0] - 2.98}] $ybar [expr {[lindex $gate_xs end] + 2.98}] [expr {$ybar + 0.23}]
via12 $xb [expr {$ybar + 0.115}]
drop pb $xb [expr {$ybar + 0.115}]

# reset inverter and the hold reset switch, single fingers with their stripes brought out
proc small {name type w x y rail_top source drain gate} {
    device sky130_fd_pr__${type}_01v8 $name $x $y w $w l 0.15 nf 1 viagb 100
    set half [expr {$w / 2.0}]
    if {$type eq "pfet"} {
        set pad 0.205
        set ring 0.745
    } else {
        set pad 0.16
        set ring 0.7
    }
    rect metal1 [expr {$x - 1.8}] [expr {$y - 0.1}] [expr {$x - 0.105}] [expr {$y + 0.1}]
    rect metal1 [expr {$x + 0.105}] [expr {$y - 0.1}] [expr {$x + 1.8}] [expr {$y + 0.1}]
    via12 [expr {$x - 1.8}] $y
    via12 [expr {$x + 1.8}] $y
    rect metal2 [expr {$x - 2.05}] $y [expr {$x - 1.55}] 0.75
    drop $drain [expr {$x + 1.8}] $y

    set yg [expr {$y + $half + 1.7}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + $half + $pad}] [expr {$x + 0.145}] $yg
    via12 $x $yg
    drop $gate $x $yg

    # the unused lower gate contact is under the metal1 minimum area alone
    rect metal1 [expr {$x - 0.145}] [expr {$y - $half - $pad - 0.3}] [expr {$x + 0.145}] [expr {$y - $half - $pad}]

    rect metal1 [expr {$x - 0.3}] [expr {$y - $half - $ring - 0.1}] [expr {$x + 0.3}] $rail_top
}

set x_xmp [expr {$mirror_right + 2.9}]
set x_xmi2 [expr {$x_xmp + 4.6}]
set x_xmi1 [expr {$x_xmi2 + 5.0}]
small XMP pfet 0.42 $x_xmp $ym_mirror [lindex $rail 1] VDD hraw rstb
small XMI2 pfet 0.84 $x_xmi2 $ym_mirror [lindex $rail 1] VDD rstb RST
small XMI1 nfet 0.42 $x_xmi1 $ym_mirror [lindex $rail 1] VSS rstb RST
set vdd_right [expr {$x_xmi2 + 2.3}]
rect nwell 1.0 [expr {$ym_mirror - 4.095}] [expr {$x_xmi2 + 1.4}] [expr {$ym_mirror + 4.095}]

# followers, halves of four 12/1 fingers, each in its own well tied to its source
set wf 12.0
set pitch_follower 8.23
set f0 [expr {$x_xmi1 + 6.2}]
set order [concat D $follower_order D]
set gate_net [dict create XMF1 div XMF2 div XMRF1 tap XMRF2 tap]
set source_net [dict create XMF1 hraw XMF2 hraw XMRF1 REPL XMRF2 REPL]
set index 0
foreach name $order {
    set x [expr {$f0 + $index * $pitch_follower}]
    set y $ym_follower
    set half [expr {$wf / 2.0}]
    set stripes {}
    for {set i 0} {$i <= 4} {incr i} {
        lappend stripes [expr {$x + ($i - 2) * 1.29}]
    }
    if {$name eq "D"} {
        device sky130_fd_pr__pfet_01v8_lvt FD$index $x $y w $wf l 1 nf 4 viagb 100

        # every stripe, the gate and the ring on VSS
        foreach sx $stripes {
            rect metal1 [expr {$sx - 0.13}] [expr {$y - $half + 0.2}] [expr {$sx + 0.13}] [expr {$y + $half - 0.2}]
            rect via1 [expr {$sx - 0.13}] [expr {$y - $half + 0.23}] [expr {$sx + 0.13}] [expr {$y + $half - 0.23}]
        }
        rect metal2 [expr {$x - 2.73}] [expr {$y - $half + 0.2}] [expr {$x + 2.73}] [expr {$y + $half - 0.2}]
        rect metal1 [expr {$x - 2.415}] [expr {$y - $half - 0.435}] [expr {$x + 2.415}] [expr {$y - $half - 0.205}]
        rect metal1 [expr {$x - 2.0}] [expr {$y - $half - 0.85}] [expr {$x + 2.0}] [expr {$y - $half - 0.3}]
        via12 [expr {$x - 0.645}] [expr {$y - $half - 0.83}]
        via12 [expr {$x + 0.645}] [expr {$y - $half - 0.83}]
        rect metal2 [expr {$x - 1.2}] [expr {$y - $half + 0.2}] [expr {$x + 1.2}] 0.75
    } else {
        device sky130_fd_pr__pfet_01v8_lvt $name $x $y w $wf l 1 nf 4 viagl 100

        # sources over the upper half, out to the ring's left side
        foreach {i sx} [list 0 [lindex $stripes 0] 2 [lindex $stripes 2] 4 [lindex $stripes 4]] {
            rect metal1 [expr {$sx - 0.13}] [expr {$y + 0.17}] [expr {$sx + 0.13}] [expr {$y + $half - 0.2}]
            rect via1 [expr {$sx - 0.13}] [expr {$y + 0.2}] [expr {$sx + 0.13}] [expr {$y + $half - 0.23}]
        }
        rect metal2 [expr {$x - 3.4}] [expr {$y + 0.15}] [expr {$x + 2.73}] [expr {$y + $half - 0.2}]
        rect metal1 [expr {$x - 3.28}] [expr {$y + 1.97}] [expr {$x - 3.02}] [expr {$y + 4.03}]
        rect via1 [expr {$x - 3.28}] [expr {$y + 2.0}] [expr {$x - 3.02}] [expr {$y + 4.0}]
        drop [dict get $source_net $name] [expr {$x - 3.15}] [expr {$y + 3.0}]

        # drains over the lower half, down into the VSS rail
        foreach sx [list [lindex $stripes 1] [lindex $stripes 3]] {
            rect metal1 [expr {$sx - 0.13}] [expr {$y - $half + 0.2}] [expr {$sx + 0.13}] [expr {$y - 0.17}]
            rect via1 [expr {$sx - 0.13}] [expr {$y - $half + 0.23}] [expr {$sx + 0.13}] [expr {$y - 0.2}]
        }
        rect metal2 [expr {$x - 1.44}] [expr {$y - $half + 0.2}] [expr {$x + 1.44}] [expr {$y - 0.15}]
        rect metal2 [expr {$x - 1.2}] [expr {$y - $half + 0.2}] [expr {$x + 1.2}] 0.75

        # gate bar over the top contacts
        set yg [expr {$y + $half + 0.32}]
        rect metal1 [expr {$x - 2.415}] [expr {$yg - 0.115}] [expr {$x + 2.415}] [expr {$yg + 0.115}]
        via12 [expr {$x - 0.645}] $yg
        drop [dict get $gate_net $name] [expr {$x - 0.645}] $yg
        set follower_x($name) $x
    }
    incr index
}
set f_right [expr {$f0 + ($index - 1) * $pitch_follower + 3.415}]

# bottom rails, VSS taken up to its track past the follower row
set x_vss [expr {$f_right + 1.5}]
set vss_left [expr {$x_xmi1 - 2.3}]
foreach {x1 x2} [list 1.0 $vdd_right $vss_left [expr {$x_vss + 0.5}]] {
    rect metal1 $x1 [lindex $rail 0] $x2 [lindex $rail 1]
    rect metal2 $x1 [lindex $rail 0] $x2 [lindex $rail 1]
    rect via1 [expr {$x1 + 0.2}] [expr {[lindex $rail 0] + 0.2}] [expr {$x2 - 0.2}] [expr {[lindex $rail 1] - 0.2}]
}
drop VSS $x_vss 0.75

# mim capacitor with its bottom plate's lower edge at yb, top plate taken down at xt and the
# bottom plate at xb; mirrored, the generator's bottom-plate metal4 strip is on the left.
# the top plate's via3 lands 1.2 um below the cap, because capm.11 keeps other metal3
# 1.34 um from capm
proc mim {name side x yb net bottom_net {mirrored 0}} {
    device sky130_fd_pr__cap_mim_m3_1 $name $x [expr {$yb + $side / 2.0 + 0.2}] w $side l $side
    if {$mirrored} {
        # the bounding box is symmetric, so the flip keeps the cell in place
        select cell $name
        sideways
        select clear
    }
    set yc [expr {$yb + $side / 2.0 + 0.2}]
    set s [expr {$mirrored ? -1 : 1}]
    set plate_left [expr {$x + $s * (-$side / 2.0 - 0.535)}]
    set plate_right [expr {$x + $s * ($side / 2.0 - 0.925)}]
    set xt [expr {min($plate_left, $plate_right) + 0.8}]
    set xb [expr {max($plate_left, $plate_right) - 0.8}]
    if {$net ne ""} {
        rect metal4 [expr {$xt - 0.3}] [expr {$yc - $side / 2.0 + 0.5}] [expr {$xt + 0.3}] [expr {$yb - 1.2}]
        via34 $xt [expr {$yb - 1.5}]
        via23 $xt [expr {$yb - 1.5}]
        drop $net $xt [expr {$yb - 1.5}]
    }
    if {$bottom_net ne ""} {
        rect metal3 [expr {$xb - 0.3}] $yb [expr {$xb + 0.3}] [expr {$yb - 1.05}]
        via23 $xb [expr {$yb - 0.75}]
        drop $bottom_net $xb [expr {$yb - 0.75}]
    }
    return [list $plate_left $plate_right $yc]
}

set yb $band_bottom
set x 1.0
foreach {name side net} {XCF1 30 VREF XCF2 30 VREF XCH 20 hraw XCRO 7 REPL XCT 5 tap} {
    set x [expr {$x + $side / 2.0 + 0.93}]
    mim $name $side $x $yb $net VSS
    set x [expr {$x + $side / 2.0 + 0.93 + 2.0}]
}
set top_edge [expr {$yb + 30.4}]

# divider pair about the follower row's centre, mirror images of each other, top plates
# joined through the gap between them
set xm [expr {($follower_x(XMF1) + $follower_x(XMF2)) / 2.0}]
set gap 2.0
set x1 [expr {$xm - $gap / 2.0 - 17 / 2.0 - 0.93}]
set x2 [expr {$xm + $gap / 2.0 + 14 / 2.0 + 0.93}]
lassign [mim XC1 17 $x1 $yb "" "" 1] p1 p2 yc1
lassign [mim XC2 14 $x2 $yb "" VSS] q1 q2 yc2
set ydiv [expr {$yb + 7.2}]
rect metal4 $p1 [expr {$ydiv - 0.5}] $q1 [expr {$ydiv + 0.5}]
rect metal4 [expr {$xm - 0.3}] [expr {$ydiv + 0.5}] [expr {$xm + 0.3}] [expr {$yb - 1.2}]
via34 $xm [expr {$yb - 1.5}]
via23 $xm [expr {$yb - 1.5}]
drop div $xm [expr {$yb - 1.5}]

# pad leaves XC1's bottom plate upwards, away from div
set pad_x [expr {$x1 + 2.0}]
rect metal3 [expr {$pad_x - 1.0}] [expr {$yb + 17.4}] [expr {$pad_x + 1.0}] $top_edge
set x [expr {$x2 + 7 + 0.93 + 2.5}]

# divider's coupling resistor
proc resistor {type name x y l args} {
    device sky130_fd_pr__res_high_po_$type $name $x $y l $l {*}$args
}
set ring_bottom [expr {$yb - 0.4}]
set exit_y [expr {$yb - 0.75}]

set x [expr {$x + 1.6}]
set yr [expr {$ring_bottom + 5.26}]
resistor 1p41 XRC $x $yr 5 viagb 100
exit_down div [expr {$x - 0.4}] [expr {$yr - 3.5}] $exit_y
exit_down VREF [expr {$x + 0.4}] [expr {$yr + 3.5}] $exit_y
via12 [expr {$x + 1.1}] [expr {$yr - 5.145}]
drop VSS [expr {$x + 1.1}] [expr {$yr - 5.145}]
set x [expr {$x + 1.6 + 1.5}]

# hold filter resistors, XRH1 and XRH2 joined at the top, XRH3 fed from XRH2 around the side
set x [expr {$x + 1.2}]
set yh [expr {$ring_bottom + 5.0 + 2.76}]
resistor 0p35 XRH $x $yh 10 nx 2 viagb 100
set pad_h [expr {5.0 + 0.9975}]
rect metal1 [expr {$x - 0.54}] [expr {$yh + $pad_h - 0.6}] [expr {$x + 2.05}] [expr {$yh + $pad_h + 0.6}]
exit_down hraw [expr {$x - 0.415}] [expr {$yh - $pad_h}] $exit_y
exit_down hmid [expr {$x + 1.9}] [expr {$yh + $pad_h}] $exit_y

set x3 [expr {$x + 4.6}]
set yh3 [expr {$ring_bottom + 3.0 + 2.76}]
resistor 0p35 XRH3 $x3 $yh3 6 viagb 100
set pad_3 [expr {3.0 + 0.9975}]
set xl [expr {$x + 2.7}]
rect metal1 [expr {$x + 0.29}] [expr {$yh - $pad_h - 0.15}] [expr {$xl + 0.15}] [expr {$yh - $pad_h + 0.15}]
rect metal1 [expr {$xl - 0.15}] [expr {$yh - $pad_h - 0.15}] [expr {$xl + 0.15}] [expr {$yh3 + $pad_3 + 0.15}]
rect metal1 [expr {$xl - 0.15}] [expr {$yh3 + $pad_3 - 0.15}] [expr {$x3 + 0.125}] [expr {$yh3 + $pad_3 + 0.15}]
exit_down hlow $xl [expr {$yh - $pad_h}] $exit_y
exit_down HOLD $x3 [expr {$yh3 - $pad_3}] $exit_y

# both filter rings on VSS
rect metal1 $x $ring_bottom $x3 [expr {$ring_bottom + 0.23}]
via12 [expr {$x + 0.95}] [expr {$ring_bottom + 0.115}]
drop VSS [expr {$x + 0.95}] [expr {$ring_bottom + 0.115}]

# filter capacitors beside their resistors, so that hmid and hlow stay short
set x [expr {$x3 + 2.0}]
foreach {name side net} {XCHM 5 hmid XCHL 5 hlow} {
    set x [expr {$x + $side / 2.0 + 0.93}]
    mim $name $side $x $yb $net VSS
    set x [expr {$x + $side / 2.0 + 0.93 + 2.0}]
}
# threshold tap: the two arms interleaved unit by unit, a dummy at each end, and the tap at
# the left end. Upper-arm units join over metal1 tracks beyond their contacts, lower-arm
# units over metal2 at the contacts, so that neither crosses the other.
set n [expr {$tap_upper + $tap_lower}]
set pattern {}
set upper_left 0
for {set i 0} {$i < $n} {incr i} {
    if {$i == 0 || $i == $n - 1} {
        lappend pattern U
    } elseif {$i == 1 || $i == $n - 2} {
        lappend pattern L
    } else {
        # spread the remaining upper units evenly over the middle
        set want [expr {int(floor(($i - 1.5) * ($tap_upper - 2) / double($n - 4) + 0.5))}]
        if {$want > $upper_left && $upper_left < $tap_upper - 2} {
            lappend pattern U
            incr upper_left
        } else {
            lappend pattern L
        }
    }
}
set pattern [concat D $pattern D]
set count [llength $pattern]
set pitch_tap 1.17
set xc [expr {$x + 2.4 + ($count - 1) * $pitch_tap / 2.0}]
set ytap [expr {$ring_bottom + 5.4}]
resistor 0p69 XRT $xc $ytap $tap_unit nx $count viagl 100 viagr 100
set tap_left [expr {$xc - ($count - 1) * $pitch_tap / 2.0}]
set pad_low [expr {$tap_unit / 2.0 - 0.055}]
set pad_high [expr {$tap_unit / 2.0 + 2.05}]

# units of each arm, in order along its chain: upper from the tap rightwards to VREF,
# lower from the tap rightwards to VSS
set upper {}
set lower {}
for {set i 0} {$i < $count} {incr i} {
    set role [lindex $pattern $i]
    set ux [expr {$tap_left + $i * $pitch_tap}]
    if {$role eq "U"} {
        lappend upper $ux
    } elseif {$role eq "L"} {
        lappend lower $ux
    } else {
        # dummy: both contacts and the ring on VSS
        set side [expr {$i == 0 ? -1 : 1}]
        foreach s {-1 1} {
            set yp [expr {$ytap + $s * ($pad_low + $pad_high) / 2.0}]
            via12 $ux $yp
            rect metal1 $ux [expr {$yp - 0.3}] [expr {$ux + $side * 0.9}] [expr {$yp + 0.3}]
        }
        rect metal2 [expr {$ux - 0.16}] [expr {$ytap - $pad_high + 0.3}] [expr {$ux + 0.16}] [expr {$ytap + $pad_high - 0.3}]
        exit_down VSS $ux [expr {$ytap - ($pad_low + $pad_high) / 2.0}] $exit_y
    }
}

proc chain {units layer ytap pad_low pad_high first_net last_net exit_y} {
    set n [llength $units]
    for {set k 0} {$k < $n - 1} {incr k} {
        set s [expr {$k % 2 == 0 ? 1 : -1}]
        set xa [lindex $units $k]
        set xb [lindex $units [expr {$k + 1}]]
        set yp [expr {$ytap + $s * ($pad_low + $pad_high) / 2.0}]
        if {$layer eq "metal1"} {
            set y1 [expr {$ytap + $s * ($pad_high + 0.145)}]
            set y2 [expr {$ytap + $s * ($pad_high + 0.345)}]
            foreach xu [list $xa $xb] {
                rect metal1 [expr {$xu - 0.295}] [expr {$ytap + $s * $pad_high}] [expr {$xu + 0.295}] $y2
            }
            rect metal1 [expr {$xa - 0.295}] $y1 [expr {$xb + 0.295}] $y2
        } else {
            via12 $xa $yp
            via12 $xb $yp
            rect metal2 [expr {$xa - 0.16}] [expr {$yp - 0.25}] [expr {$xb + 0.16}] [expr {$yp + 0.25}]
        }
    }

    # free ends: the first unit's lower contact, the last one's on the side its link left free
    set s_last [expr {($n - 1) % 2 == 1 ? -1 : 1}]
    set y_first [expr {$ytap - ($pad_low + $pad_high) / 2.0}]
    set y_last [expr {$ytap + $s_last * ($pad_low + $pad_high) / 2.0}]
    exit_down $first_net [lindex $units 0] $y_first $exit_y
    exit_down $last_net [lindex $units end] $y_last $exit_y
}
chain $upper metal1 $ytap $pad_low $pad_high tap VREF $exit_y
chain $lower metal2 $ytap $pad_low $pad_high tap VSS $exit_y
set x [expr {$tap_left + ($count - 1) * $pitch_tap + 2.4}]

# bias resistor, four units in series
set x [expr {$x + 1.6}]
set bias_unit 21.75
set ybias [expr {$ring_bottom + $bias_unit / 2.0 + 2.76}]
set xbias [expr {$x + 1.5 * 0.83}]
resistor 0p35 XRB $xbias $ybias $bias_unit nx 4 viagb 100
set bias_low [expr {$bias_unit / 2.0 - 0.055}]
set bias_high [expr {$bias_unit / 2.0 + 2.05}]
for {set k 0} {$k < 3} {incr k} {
    set s [expr {$k % 2 == 0 ? 1 : -1}]
    set xa [expr {$xbias + ($k - 1.5) * 0.83}]
    rect metal1 [expr {$xa - 0.125}] [expr {$ybias + $s * ($bias_low + 0.4)}] [expr {$xa + 0.955}] [expr {$ybias + $s * ($bias_high - 0.4)}]
}
set y_end [expr {$ybias - ($bias_low + $bias_high) / 2.0}]
exit_down pb [expr {$xbias - 1.5 * 0.83}] $y_end $exit_y
exit_down VSS [expr {$xbias + 1.5 * 0.83}] $y_end $exit_y
via12 $xbias [expr {$ybias - $bias_high - 0.595}]
drop VSS $xbias [expr {$ybias - $bias_high - 0.595}]
set x [expr {$xbias + 1.5 * 0.83 + 1.3}]

set right_edge $x

# channel tracks over the span of their drops
foreach net $track_order {
    set xs {}
    foreach item $drops {
        if {[lindex $item 0] eq $net} {
            lappend xs [lindex $item 1]
        }
    }
    set xs [lsort -real $xs]
    set y $track_y($net)
    rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
}

# drops of different nets must not meet
foreach a $drops {
    foreach b $drops {
        lassign $a na xa ya1 ya2
        lassign $b nb xb yb1 yb2
        if {$na ne $nb && abs($xa - $xb) < 0.64 && $ya1 < $yb2 + 0.2 && $yb1 < $ya2 + 0.2} {
            puts "drop clash: $a against $b"
        }
    }
}

# ports in the schematic's order, then the inner nets under their schematic names
proc track_start {net} {
    global drops
    set xs {}
    foreach item $drops {
        if {[lindex $item 0] eq $net} {
            lappend xs [lindex $item 1]
        }
    }
    return [lindex [lsort -real $xs] 0]
}

set ports [list \
    PAD  metal3 $pad_x [expr {$top_edge - 0.5}] \
    VREF metal3 [track_start VREF] $track_y(VREF) \
    RST  metal3 [track_start RST] $track_y(RST) \
    HOLD metal3 [track_start HOLD] $track_y(HOLD) \
    REPL metal3 [track_start REPL] $track_y(REPL) \
    VDD  metal2 3.0 0.75 \
    VSS  metal2 $x_vss 0.75]
set index 1
foreach {name layer x y} $ports {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make $index
    incr index
}
foreach net {div tap pb hraw hmid hlow rstb} {
    set x [track_start $net]
    set y $track_y($net)
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c metal3
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "det %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
writeall force
gds write det.gds

drc catchup
drc check
puts "det drc [drc count total]"

# magic's own extraction, for the build check; signoff extracts the layout again for lvs
# and simulation
flatten det_flat
load det_flat
extract all
ext2spice cthresh 0
ext2spice -o det.spice
quit -noprompt
