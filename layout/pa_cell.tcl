# sizes of the p half as in cells/pa_cell.spice: W (um, all fingers), fingers, L (um)
# the n half is the same cell mirrored
set sizes {
    XMAP1   5     2   0.15
    XMAP2   1     1   0.15
    XMAP3   2.5   1   0.15
    XMAP4   5     2   0.15
    XMAP5   2     1   0.15
    XMAP6   2.5   1   0.15
    XMBP1   2.5   1   0.15
    XMBP2   0.8   1   0.15
    XMBP3   0.85  1   0.15
    XMBP4   1.5   1   0.15
    XMBP5   8     2   0.15
    XMBP6   4     1   0.15
    XMBP7   5     2   0.15
    XMBP8   2.5   1   0.15
    XMCP1   36    9   0.15
    XMCP2   16    4   0.15
    XMCP3   20    5   0.15
    XMCP4   8     2   0.15
    XMSP1   162   36  0.15
    XMSP2   72    16  0.15
}
set unit_side 18.8

# driver columns from the axis outwards: name, input, output, n device, p device
# each weak delay stage sits next to the stage it drives, so that its node stays short
set columns {
    en    EN    nd     XMAP4  XMAP2
    ck    CK    nd     XMAP3  XMAP1
    inv   nd    ckb    XMAP6  XMAP5
    bbma  ckb   pdel   XMBP2  XMBP1
    prea  pdel  prep   XMBP6  XMBP5
    bbmb  ckb   ndel   XMBP4  XMBP3
    preb  ndel  pren   XMBP8  XMBP7
    finb  pren  ngate  XMCP4  XMCP3
    fina  prep  pgate  XMCP2  XMCP1
}

# channel tracks, as heights above the p row
set track(nd) 1.2
set track(pdel) 1.2
set track(ndel) 1.2
set track(ckb) 1.9
set track(pren) 1.9
set track(prep) 2.6

foreach {name w nf l} $sizes {
    set W($name) $w
    set NF($name) $nf
    set L($name) $l
}

# start from an empty folder, so that no cell of an earlier run is loaded
file delete -force build/layout/pa_cell
file mkdir build/layout/pa_cell
cd build/layout/pa_cell
snap internal

proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# place a generated cell with its own origin at x y, return its bounding box
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u $x] - ($x2 - $x1) / 2}] [expr {[u $y] - ($y2 - $y1) / 2}]
    set bbox {}
    foreach v [box values] {
        lappend bbox [expr {$v / 200.0}]
    }
    select clear
    return $bbox
}

# finger pitch of the kit's generator
proc pitch {l} {
    return [expr {$l + 0.33}]
}

# via stacks
proc via12 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
}

proc via23 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one transistor from the kit's generator in its own tap ring, x at its first odd stripe
# and edge at the diffusion edge on the channel side; even stripes are strapped over the
# rail half and odd ones over the channel half
proc mos {name type x edge side {both 0}} {
    global W NF L
    set nf $NF($name)
    set l $L($name)
    set wf [expr {double($W($name)) / $nf}]
    set p [pitch $l]
    set xc [expr {$x + ($nf / 2.0 - 1) * $p}]
    if {$side eq "bottom"} {
        set yb $edge
        set yt [expr {$edge + $wf}]
        set tie viagt
    } else {
        set yt $edge
        set yb [expr {$edge - $wf}]
        set tie viagb
    }
    if {$both} {
        set tie viagb
    }
    set ym [expr {($yb + $yt) / 2.0}]

    set params [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] [lindex [array get ::contacts $name] 1]]
    dict set params w [format %.3f $wf]
    dict set params l $l
    dict set params nf $nf
    dict set params $tie 100
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$params
    lassign [place $name $xc $ym] bx1 by1 bx2 by2

    # pad offsets from the diffusion edge, metal1 and poly
    if {$type eq "nfet"} {
        set m1pad {0.16 0.39}
        set polypad {0.11 0.44}
    } else {
        set m1pad {0.205 0.435}
        set polypad {0.11 0.485}
    }
    set x0 [expr {$xc - $nf * $p / 2.0}]
    set xn [expr {$xc + $nf * $p / 2.0}]
    set f0 [expr {$x0 + $p / 2.0}]
    set fn [expr {$xn - $p / 2.0}]

    # stripe straps
    if {$nf == 1} {
        foreach sx [list $x0 $xn] {
            rect metal1 [expr {$sx - 0.13}] $yb [expr {$sx + 0.13}] $yt
            rect via1 [expr {$sx - 0.13}] [expr {$yb + 0.03}] [expr {$sx + 0.13}] [expr {$yt - 0.03}]
            rect metal2 [expr {$sx - 0.13}] $yb [expr {$sx + 0.13}] $yt
        }
        set even [list [expr {$x0 - 0.13}] $yb [expr {$x0 + 0.13}] $yt]
        set odd [list [expr {$xn - 0.13}] $yb [expr {$xn + 0.13}] $yt]
    } else {
        if {$side eq "bottom"} {
            set evenspan [list [expr {$ym + 0.15}] $yt]
            set oddspan [list $yb [expr {$ym - 0.15}]]
        } else {
            set evenspan [list $yb [expr {$ym - 0.15}]]
            set oddspan [list [expr {$ym + 0.15}] $yt]
        }
        foreach {first span} [list 0 $evenspan 1 $oddspan] {
            lassign $span y1 y2
            for {set i $first} {$i <= $nf} {incr i 2} {
                set sx [expr {$x0 + $i * $p}]
                rect metal1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
                rect via1 [expr {$sx - 0.13}] [expr {$y1 + 0.03}] [expr {$sx + 0.13}] [expr {$y2 - 0.03}]
            }
            set last [expr {$nf - (($nf - $first) % 2)}]
            set box [list [expr {$x0 + $first * $p - 0.15}] $y1 [expr {$x0 + $last * $p + 0.15}] $y2]
            rect metal2 {*}$box
            if {$first == 0} {set even $box} else {set odd $box}
        }
    }

    # gate bars on the channel side (both sides for the switches)
    set sides [expr {$both ? {top bottom} : [list $side]}]
    set bars {}
    foreach s $sides {
        if {$s eq "bottom"} {
            set m1 [list [expr {$yb - [lindex $m1pad 1]}] [expr {$yb - [lindex $m1pad 0]}]]
            set po [list [expr {$yb - [lindex $polypad 1]}] [expr {$yb - [lindex $polypad 0]}]]
        } else {
            set m1 [list [expr {$yt + [lindex $m1pad 0]}] [expr {$yt + [lindex $m1pad 1]}]]
            set po [list [expr {$yt + [lindex $polypad 0]}] [expr {$yt + [lindex $polypad 1]}]]
        }
        # the fingers contacted on the other side join through poly
        if {$nf > 1 && !$both} {
            rect poly [expr {$f0 - 0.165}] [lindex $po 0] [expr {$fn + 0.165}] [lindex $po 1]
        }
        lappend bars $m1
    }

    # the rail-side pads are joined too, being too small alone
    if {!$both} {
        if {$side eq "bottom"} {
            set y1 [expr {$yt + [lindex $m1pad 0]}]
            set y2 [expr {$yt + [lindex $m1pad 1]}]
        } else {
            set y1 [expr {$yb - [lindex $m1pad 1]}]
            set y2 [expr {$yb - [lindex $m1pad 0]}]
        }
        rect metal1 [expr {$f0 - 0.2}] $y1 [expr {$fn + 0.2}] $y2
    }

    # tap ring centre lines, from the well edge
    set ring [list [expr {$by1 + 0.265}] [expr {$by2 - 0.265}] [expr {($bx2 - $bx1) / 2.0 - 0.29}]]
    return [dict create xc $xc yb $yb yt $yt ym $ym x0 $x0 xn $xn f0 $f0 fn $fn \
        even $even odd $odd bars $bars ring $ring nf $nf p $p]
}

# gate bars joined by a spine on the outer side, source strap into its rail, drain
# strap up through metal3 to the metal4 switch node
proc switch_wiring {sw rail plate_bot} {
    set spine [expr {[dict get $sw xn] + 1.2}]
    lassign [dict get $sw bars] topbar botbar
    set x1 [expr {[dict get $sw f0] - 0.145}]
    rect metal1 $x1 [lindex $topbar 0] [expr {$spine + 0.2}] [lindex $topbar 1]
    rect metal1 $x1 [lindex $botbar 0] [expr {$spine + 0.2}] [lindex $botbar 1]
    rect metal1 [expr {$spine - 0.2}] [lindex $botbar 0] [expr {$spine + 0.2}] [lindex $topbar 1]
    via12 $spine [dict get $sw ym]
    via23 $spine [dict get $sw ym]

    link [dict get $sw even] [expr {[lindex $rail 0] + 0.3}]
    tie $sw bottom [expr {[lindex $rail 0] + 0.3}]

    lassign [dict get $sw odd] x1 y1 x2 y2
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect metal3 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal4 $x1 $y1 $x2 [expr {$plate_bot + 0.5}]
    return $spine
}

# metal1 from a device's rail-side tap ring into a rail
proc tie {dev side rail_y} {
    set xc [dict get $dev xc]
    lassign [dict get $dev ring] low high half
    set y [expr {$side eq "top" ? $high : $low}]
    rect metal1 [expr {$xc - $half}] $y [expr {$xc + $half}] $rail_y
}

# metal2 from a strap to y, in strips under 3 um, because a wider join would make the rail
# wide metal with its larger spacing
proc link {strap y {x {}}} {
    lassign $strap x1 y1 x2 y2
    if {$x ne {}} {
        set x1 [expr {$x - 0.2}]
        set x2 [expr {$x + 0.2}]
    }
    set n [expr {int(ceil(($x2 - $x1 + 0.5) / 2.5))}]
    set w [expr {($x2 - $x1 - ($n - 1) * 0.5) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        set left [expr {$x1 + $i * ($w + 0.5)}]
        rect metal2 $left [expr {($y1 + $y2) / 2.0}] [expr {$left + $w}] $y
    }
}

# heights
set wp 0
set wn 0
foreach {col in out ndev pdev} $columns {
    set wn [expr {max($wn, double($W($ndev)) / $NF($ndev))}]
    set wp [expr {max($wp, double($W($pdev)) / $NF($pdev))}]
}
set wsw_p [expr {double($W(XMSP1)) / $NF(XMSP1)}]
set wsw_n [expr {double($W(XMSP2)) / $NF(XMSP2)}]

set vdd_rail {0 1.6}
set ptop [expr {1.6 + 1.0 + $wp}]
set nbot [expr {$ptop + 3.4}]
set vss_rail [list [expr {$nbot + $wn + 1.0}] [expr {$nbot + $wn + 3.0}]]
set nsw_bot [expr {[lindex $vss_rail 1] + 1.0}]
set vddpa_rail [list [expr {$nsw_bot + $wsw_n + 1.0}] [expr {$nsw_bot + $wsw_n + 2.6}]]
set psw_bot [expr {[lindex $vddpa_rail 1] + 1.2}]
set cap_bot [expr {$psw_bot + $wsw_p + 1.5}]
set cap_h [expr {2 * $unit_side + 1.6}]
set top_edge [expr {$cap_bot + $cap_h}]

# half cell
load pa_half
edit

set cap_w [expr {2 * $unit_side + 4.52}]
set xu [expr {0.5 + $cap_w / 2.0}]
set half_w [expr {$xu + $cap_w / 2.0 + 0.3}]
set yc [expr {$cap_bot + $cap_h / 2.0}]
set plate_bot [expr {$yc - $unit_side - 0.405}]

# switches, centred under the unit, gate spine on the outer side
set pitch_sw [pitch $L(XMSP1)]
set psw [mos XMSP1 pfet [expr {$xu - ($NF(XMSP1) / 2.0 - 1) * $pitch_sw}] [expr {$psw_bot + $wsw_p}] top 1]
set pitch_sw [pitch $L(XMSP2)]
set nsw [mos XMSP2 nfet [expr {$xu - ($NF(XMSP2) / 2.0 - 1) * $pitch_sw}] [expr {$nsw_bot + $wsw_n}] top 1]

set psw_spine [switch_wiring $psw $vddpa_rail $plate_bot]
set nsw_spine [switch_wiring $nsw $vss_rail $plate_bot]

# drivers: n row under the VSS rail, p row over the VDD rail, channel between
set x 1.9
set stub_y [expr {$ptop + 3.0}]
set jog(pgate) [expr {[lindex $vss_rail 0] + 0.6}]
set jog(ngate) [expr {[lindex $vss_rail 0] + 1.4}]
set spine(pgate) $psw_spine
set spine(ngate) $nsw_spine
set swmid(pgate) [dict get $psw ym]
set swmid(ngate) [dict get $nsw ym]
set vss_in [expr {[lindex $vss_rail 0] + 0.3}]
set vdd_in [expr {[lindex $vdd_rail 1] - 0.3}]
set pright 0
foreach {col in out ndev pdev} $columns {
    set n [mos $ndev nfet $x $nbot bottom]
    set p [mos $pdev pfet $x $ptop top]
    set xg [expr {$x - 0.52}]
    set pright [expr {max($pright, [dict get $p xn] + 0.9)}]

    # gate spine
    set nbar [lindex [dict get $n bars] 0]
    set pbar [lindex [dict get $p bars] 0]
    rect metal1 [expr {$xg - 0.16}] [lindex $nbar 0] [expr {[dict get $n fn] + 0.145}] [lindex $nbar 1]
    rect metal1 [expr {$xg - 0.16}] [lindex $pbar 0] [expr {[dict get $p fn] + 0.145}] [lindex $pbar 1]
    rect metal1 [expr {$xg - 0.16}] [lindex $pbar 0] [expr {$xg + 0.16}] [lindex $nbar 1]
    if {[info exists track($in)]} {
        set y [expr {$ptop + $track($in)}]
        lappend taps($in) $xg
    } else {
        # inputs from the bottom edge
        set y [expr {$ptop + 0.5}]
        rect metal3 [expr {$xg - 0.2}] 0 [expr {$xg + 0.2}] $y
        set pin($in) $xg
    }
    via12 $xg $y
    via23 $xg $y

    # rails
    tie $n top $vss_in
    tie $p bottom $vdd_in
    link [dict get $p even] $vdd_in
    if {$col eq "ck"} {
        link [dict get $n even] [expr {$stub_y - 0.15}]
        set stub_end [expr {[dict get $n x0] + 0.13}]
    } else {
        link [dict get $n even] $vss_in
    }

    # output
    if {$col eq "en"} {
        link [dict get $n odd] $stub_y $x
        link [dict get $p odd] [expr {$ptop + $track($out) + 0.2}] $x
        set stub_start [expr {$x - 0.2}]
    } else {
        lassign [dict get $p odd] x1 y1 x2 y2
        set ylow [expr {($y1 + $y2) / 2.0}]
        lassign [dict get $n odd] x1 y1 x2 y2
        rect metal2 [expr {$x - 0.2}] $ylow [expr {$x + 0.2}] [expr {($y1 + $y2) / 2.0}]
    }
    if {[info exists track($out)]} {
        via23 $x [expr {$ptop + $track($out)}]
        lappend taps($out) $x
    } else {
        # final stage: up to its switch's gate spine
        set y1 [expr {[dict get $n yb] + 0.1}]
        set y2 [expr {[dict get $n ym] - 0.17}]
        rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.1}] [expr {$x + 0.2}] [expr {$y2 + 0.1}]
        rect via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
        rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.05}] [expr {$x + 0.2}] [expr {$jog($out) + 0.2}]
        rect metal3 [expr {$x - 0.2}] [expr {$jog($out) - 0.2}] [expr {$spine($out) + 0.2}] [expr {$jog($out) + 0.2}]
        rect metal3 [expr {$spine($out) - 0.2}] [expr {$jog($out) - 0.2}] [expr {$spine($out) + 0.2}] $swmid($out)
    }

    set nfmax [expr {max([dict get $n nf], [dict get $p nf])}]
    set x [expr {$x + ($nfmax - 1) * [dict get $n p] + 2.19}]
}

# stack node of the enable gate, under the n row
rect metal2 $stub_start [expr {$stub_y - 0.15}] $stub_end [expr {$stub_y + 0.15}]

# channel tracks
set names [list stack metal2 [expr {($stub_start + $stub_end) / 2.0}] $stub_y]
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    set y [expr {$ptop + $track($net)}]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    lappend names $net metal3 [lindex $xs 0] $y
}

# rails, which the mirror image and the neighbours in the array continue
foreach rail [list $vdd_rail $vss_rail $vddpa_rail] {
    lassign $rail y1 y2
    rect metal1 0 $y1 $half_w $y2
    rect metal2 0 $y1 $half_w $y2
    rect via1 0.2 [expr {$y1 + 0.2}] [expr {$half_w - 0.2}] [expr {$y2 - 0.2}]
}

# one well under the p row
rect nwell 0 [expr {$ptop - $wp - 1.1}] $pright [expr {$ptop + 1.1}]
save pa_half

# top cell
load pa_cell
edit
box values 0 0 0 0
getcell pa_half h child 0 0 parent 0 0
getcell pa_half child 0 0 parent 0 0

# unit capacitors, each four squares with their bottom-plate contacts on the outer
# sides, so that the top plates join across the middle
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w $unit_side
dict set params l $unit_side
set dx [expr {$unit_side / 2.0 + 1.33}]
set dy [expr {$unit_side / 2.0 + 0.6}]
set index 1
foreach side {-1 1} {
    foreach column {-1 1} {
        foreach row {-1 1} {
            set name C$index
            incr index
            box values 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
            if {$side * $column < 0} {
                select cell $name
                sideways
                select clear
            }
            place $name [expr {$side * ($xu + $column * $dx)}] [expr {$yc + $row * $dy}]
        }
    }
    set x [expr {$side * $xu}]
    rect metal3 [expr {$x - $cap_w / 2.0}] $cap_bot [expr {$x + $cap_w / 2.0}] $top_edge
    set plate [expr {$unit_side + 0.405}]
    rect metal4 [expr {$x - $plate}] [expr {$yc - $plate}] [expr {$x + $plate}] [expr {$yc + $plate}]
}

# enable shared by both halves
rect metal3 [expr {-$pin(EN) - 0.2}] 0 [expr {$pin(EN) + 0.2}] 0.4

# park link between the switch nodes, on the axis in the n switch row. Its odd finger count
# mirrors its sp stripes onto its sn stripes.
foreach {name w nf} {XMLK 121.5 27 XMPK1 2 2 XMPK2 2 2 XMPK3 3 2 XMPK4 3 2 XMPK5 0.42 1 XMPK6 0.42 1 \
        XMPK7 8 4 XMPK8 8 4} {
    set W($name) $w
    set NF($name) $nf
    set L($name) 0.15
}
set vss_in [expr {[lindex $vss_rail 0] + 0.3}]
set vddpa_in [expr {[lindex $vddpa_rail 1] - 0.3}]
set pitch_lk [pitch $L(XMLK)]
# the contacts of each stripe cover only the half that its strap takes, so that the sp and
# sn stripes do not face each other in metal1 over the whole finger
set contacts(XMLK) {viasrc -45 viadrn +45}
set lk [mos XMLK nfet [expr {-($NF(XMLK) / 2.0 - 1) * $pitch_lk}] [expr {$nsw_bot + $wsw_n}] top 1]
tie $lk bottom $vss_in

# link gate bars joined on both sides
set lk_spine [expr {[dict get $lk xn] + 1.2}]
lassign [dict get $lk bars] topbar botbar
foreach bar [list $topbar $botbar] {
    rect metal1 [expr {-$lk_spine - 0.2}] [lindex $bar 0] [expr {$lk_spine + 0.2}] [lindex $bar 1]
}
foreach x [list -$lk_spine $lk_spine] {
    rect metal1 [expr {$x - 0.2}] [lindex $botbar 0] [expr {$x + 0.2}] [lindex $topbar 1]
}

# odd stripes to sp on a metal4 bar over the upper half and even ones to sn over the lower
# half, each bar joining its own switch's drain strap
set sw_inner [expr {[lindex [dict get $nsw odd] 0] + 0.55}]
foreach {parity x1 x2} [list odd [expr {-$sw_inner}] [lindex [dict get $lk odd] 2] \
        even [lindex [dict get $lk even] 0] $sw_inner] {
    lassign [dict get $lk $parity] sx1 sy1 sx2 sy2
    rect via2 [expr {$sx1 + 0.05}] [expr {$sy1 + 0.05}] [expr {$sx2 - 0.05}] [expr {$sy2 - 0.05}]
    rect metal3 $sx1 $sy1 $sx2 $sy2
    rect via3 [expr {$sx1 + 0.1}] [expr {$sy1 + 0.1}] [expr {$sx2 - 0.1}] [expr {$sy2 - 0.1}]
    rect metal4 $x1 $sy1 $x2 $sy2
}
lassign [dict get $lk even] sx1 sy1 sx2 sy2
rect metal4 [lindex [dict get $nsw odd] 0] $sy1 $sw_inner [lindex [dict get $nsw odd] 3]

proc via34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# park gate, NOR of runp and runn, the two halves' copies of NOT ngate. Each copy sits
# beside its switch's gate spine, so that ngate gets no more than a short stub, and drives
# its own pull-down of park on its side of the link over a metal4 lane under the n switch
# row. The series pull-ups share parkstack on metal3 over the VDDPA rail.
set ylane [expr {[lindex $vss_rail 1] + 0.4}]
set ystack [expr {([lindex $vddpa_rail 0] + [lindex $vddpa_rail 1]) / 2.0}]
set ystub [expr {$nsw_bot + 1.6}]
set xcopy [expr {$nsw_spine + 2.0}]
foreach {side pdev ndev} {-1 XMPK3 XMPK5 1 XMPK4 XMPK6} {
    # odd stripes on the inner side in the p half and on the outer side in the n half
    set x [expr {$side < 0 ? -$xcopy + [pitch 0.15] : $xcopy}]
    set copy_n [mos $ndev nfet $x [expr {$nsw_bot + $W($ndev)}] top]
    set copy_p [mos $pdev pfet $x [expr {$nsw_bot + 3.3}] bottom]
    tie $copy_n bottom $vss_in
    tie $copy_p top $vddpa_in
    link [dict get $copy_n even] $vss_in
    link [dict get $copy_p even] $vddpa_in

    # gate spine, and ngate from the switch's spine on a metal3 stub
    set xg [expr {$x - 0.52}]
    set nbar [lindex [dict get $copy_n bars] 0]
    set pbar [lindex [dict get $copy_p bars] 0]
    rect metal1 [expr {$xg - 0.16}] [lindex $nbar 0] [expr {[dict get $copy_n fn] + 0.145}] [lindex $nbar 1]
    rect metal1 [expr {$xg - 0.16}] [lindex $pbar 0] [expr {[dict get $copy_p fn] + 0.145}] [lindex $pbar 1]
    rect metal1 [expr {$xg - 0.16}] [lindex $nbar 0] [expr {$xg + 0.16}] [lindex $pbar 1]
    via12 $xg $ystub
    via23 $xg $ystub
    set xspine [expr {$side * $nsw_spine}]
    rect metal3 [expr {min($xg, $xspine) - 0.2}] [expr {$ystub - 0.2}] [expr {max($xg, $xspine) + 0.2}] [expr {$ystub + 0.2}]

    # drains joined on their stripe and down to the lane
    lassign [dict get $copy_p odd] x1 y1 x2 y2
    set xcopy_out($side) [expr {($x1 + $x2) / 2.0}]
    rect metal2 [expr {$xcopy_out($side) - 0.2}] [expr {$ylane - 0.2}] [expr {$xcopy_out($side) + 0.2}] [expr {($y1 + $y2) / 2.0}]
    rect via2 [expr {$xcopy_out($side) - 0.14}] [expr {$ylane - 0.14}] [expr {$xcopy_out($side) + 0.14}] [expr {$ylane + 0.14}]
    via34 $xcopy_out($side) $ylane
}

# pull-downs of park, one each side of the link with its pull-up further out, gates joined
# on a spine past the pfet. The left pair is the mirror image of the right.
set xpull [expr {$lk_spine + 2.8}]
foreach {side ndev pdev} {-1 XMPK7 XMPK1 1 XMPK8 XMPK2} {
    set pull_n [mos $ndev nfet [expr {$side < 0 ? -$xpull - 0.96 : $xpull}] [expr {$nsw_bot + 2.0}] top]
    set pull_p [mos $pdev pfet [expr {$side < 0 ? -$xpull - 4.42 : $xpull + 4.42}] [expr {$nsw_bot + 3.5}] bottom]
    tie $pull_n bottom $vss_in
    tie $pull_p top $vddpa_in
    link [dict get $pull_n even] $vss_in
    set nbar [lindex [dict get $pull_n bars] 0]
    set pbar [lindex [dict get $pull_p bars] 0]
    if {$side < 0} {
        set xgate [expr {[dict get $pull_p x0] - 0.82}]
        rect metal1 [expr {$xgate - 0.2}] [lindex $nbar 0] [expr {[dict get $pull_n fn] + 0.145}] [lindex $nbar 1]
        rect metal1 [expr {$xgate - 0.2}] [lindex $pbar 0] [expr {[dict get $pull_p fn] + 0.145}] [lindex $pbar 1]
    } else {
        set xgate [expr {[dict get $pull_p xn] + 0.82}]
        rect metal1 [expr {[dict get $pull_n f0] - 0.145}] [lindex $nbar 0] [expr {$xgate + 0.2}] [lindex $nbar 1]
        rect metal1 [expr {[dict get $pull_p f0] - 0.145}] [lindex $pbar 0] [expr {$xgate + 0.2}] [lindex $pbar 1]
    }
    rect metal1 [expr {$xgate - 0.2}] [lindex $nbar 0] [expr {$xgate + 0.2}] [lindex $pbar 1]
    set ygate [expr {([lindex $nbar 1] + [lindex $pbar 0]) / 2.0}]
    via12 $xgate $ygate
    via23 $xgate $ygate
    rect metal3 [expr {$xgate - 0.2}] $ylane [expr {$xgate + 0.2}] $ygate
    via34 $xgate $ylane
    set xrun($side) $xgate

    # run lane from the copy
    rect metal4 [expr {min($xgate, $xcopy_out($side)) - 0.25}] [expr {$ylane - 0.2}] \
        [expr {max($xgate, $xcopy_out($side)) + 0.25}] [expr {$ylane + 0.2}]

    # nfet drain to the link's gate spine on its side
    lassign [dict get $pull_n odd] nx1 ny1 nx2 ny2
    set ypark [expr {($ny1 + $ny2) / 2.0}]
    set xdrain($side) [expr {$side < 0 ? $nx1 + 0.3 : $nx2 - 0.3}]
    via23 $xdrain($side) $ypark
    via12 [expr {$side * $lk_spine}] $ypark
    via23 [expr {$side * $lk_spine}] $ypark
    rect metal3 [expr {min($xdrain($side), $side * $lk_spine) - 0.2}] [expr {$ypark - 0.2}] \
        [expr {max($xdrain($side), $side * $lk_spine) + 0.2}] [expr {$ypark + 0.2}]

    lassign [dict get $pull_p odd] px1 py1 px2 py2
    set xp [expr {($px1 + $px2) / 2.0}]
    if {$side < 0} {
        # left pfet: VDDPA to parkstack, its drain out past the inner source stripe
        link [dict get $pull_p even] $vddpa_in
        set xstack($side) [expr {$xp + 1.2}]
        rect metal2 [expr {$xp - 0.15}] [expr {($py1 + $py2) / 2.0 - 0.23}] [expr {$xstack($side) + 0.2}] [expr {($py1 + $py2) / 2.0 + 0.23}]
        via23 $xstack($side) [expr {($py1 + $py2) / 2.0}]
        rect metal3 [expr {$xstack($side) - 0.2}] [expr {($py1 + $py2) / 2.0}] [expr {$xstack($side) + 0.2}] [expr {$ystack + 0.2}]
    } else {
        # right pfet: parkstack to park, its drain joined to the nfet's
        rect metal2 [expr {$nx2 - 0.2}] [expr {$ypark - 0.2}] [expr {$xp + 0.2}] [expr {$ypark + 0.2}]
        rect metal2 [expr {$xp - 0.2}] $ypark [expr {$xp + 0.2}] [expr {($py1 + $py2) / 2.0}]
        lassign [dict get $pull_p even] ex1 ey1 ex2 ey2
        set xstack($side) [expr {$ex1 + 0.3}]
        rect metal2 $ex1 $ey1 [expr {$ex1 + 0.6}] [expr {$ey2 + 0.45}]
        via23 $xstack($side) [expr {$ey2 + 0.2}]
        rect metal3 [expr {$xstack($side) - 0.2}] [expr {$ey2 + 0.2}] [expr {$xstack($side) + 0.2}] [expr {$ystack + 0.2}]
    }
}
rect metal3 [expr {$xstack(-1) - 0.2}] [expr {$ystack - 0.2}] [expr {$xstack(1) + 0.2}] [expr {$ystack + 0.2}]

# ports, in the schematic's order
set ports [list \
    CKP   metal3 [expr {-$pin(CK)}] 0.2 \
    CKN   metal3 $pin(CK) 0.2 \
    EN    metal3 0 0.2 \
    OUTP  metal3 [expr {-$xu}] [expr {$top_edge - 0.3}] \
    OUTN  metal3 $xu [expr {$top_edge - 0.3}] \
    VDD   metal2 0 [expr {[lindex $vdd_rail 0] + 0.8}] \
    VDDPA metal2 0 [expr {[lindex $vddpa_rail 0] + 0.8}] \
    VSS   metal2 0 [expr {[lindex $vss_rail 0] + 1.0}]]
set index 1
foreach {name layer x y} $ports {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make $index
    incr index
}

# inner nets named as in the schematic, with p on the left and n on the right, so that
# the own extraction keeps the names that the benches probe
lappend names s metal4 $xu [expr {$plate_bot - 0.5}]
lappend names pgate metal3 $psw_spine [dict get $psw ym]
lappend names ngate metal3 $nsw_spine [dict get $nsw ym]
foreach {net layer x y} $names {
    foreach {side suffix} {-1 p 1 n} {
        set xs [expr {$side * $x}]
        rect $layer [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$y + 0.15}]
        label $net$suffix c $layer
    }
}

# park gate and its own nets, labelled for the benches
foreach {net x y} [list park [expr {($lk_spine + $xdrain(1)) / 2.0}] $ypark \
        runp $xrun(-1) [expr {$ylane + 1.0}] runn $xrun(1) [expr {$ylane + 1.0}] parkstack 2.0 $ystack] {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $net c metal3
}

select top cell
puts [format "pa_cell %.2f x %.2f um" [expr {2 * $half_w}] $top_edge]
writeall force

# a GDS copy for the picture
gds write pa_cell.gds

# own extraction, the identical fingers of each transistor written once with a multiplier,
# because the whole-circuit benches run several times longer with every finger a device
# of its own. mult carries the whole device's area into the kit's mismatch term, which m
# alone would leave at one finger's.
flatten pa_cell_flat
load pa_cell_flat
extract all
ext2spice cthresh 0
ext2spice -o pa_cell_flat.spice

set devices [dict create]
set others {}
set in [open pa_cell_flat.spice]
while {[gets $in line] >= 0} {
    if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) (.*)$} $line -> d g s b model rest]} {
        set finger [dict create]
        foreach item $rest {
            lassign [split $item =] key value
            dict set finger $key $value
        }
        # one orientation, so that the fingers on either side of a shared stripe merge
        if {[string compare $s $d] < 0} {
            lassign [list $s $d] d s
            set finger [dict merge $finger [dict create ad [dict get $finger as] as [dict get $finger ad] \
                pd [dict get $finger ps] ps [dict get $finger pd]]]
        }
        dict lappend devices [list $d $g $s $b $model [dict get $finger w] [dict get $finger l]] $finger
    } elseif {[regexp {^[XC]} $line]} {
        lappend others [regsub { \*\*FLOATING} $line {}]
    }
}
close $in

set out [open pa_cell.spice w]
puts $out "* pa_cell, extracted by Magic, parallel fingers written once"
puts $out ".subckt pa_cell CKP CKN EN OUTP OUTN VDD VDDPA VSS"
set index 0
dict for {key fingers} $devices {
    lassign $key d g s b model w l
    foreach item {ad as pd ps} {
        set sum($item) 0
        foreach finger $fingers {
            set sum($item) [expr {$sum($item) + [dict get $finger $item]}]
        }
    }
    set n [llength $fingers]
    puts $out [format "XM%d %s %s %s %s %s ad=%.5g pd=%.5g as=%.5g ps=%.5g w=%s l=%s m=%d mult=%d" \
        $index $d $g $s $b $model [expr {$sum(ad) / $n}] [expr {$sum(pd) / $n}] \
        [expr {$sum(as) / $n}] [expr {$sum(ps) / $n}] $w $l $n $n]
    incr index
}
puts $out [join $others "\n"]
puts $out ".ends pa_cell"
close $out
quit -noprompt
