# sizes of one path as in cells/rf_buf.spice: W (um, all fingers), fingers, L (um)
# the left half is the INN path (XMIN, XMXP, XMMP, XMOP), the right half its mirror image
set sizes {
    XMXN1   3     1   0.15
    XMXN2   1.5   1   0.15
    XMIP1   6     2   0.15
    XMIP2   3     1   0.15
    XMMN1   8     2   0.15
    XMMN2   4     1   0.15
    XMON1   28    7   0.15
    XMON2   14    4   0.15
}

# columns from the axis outwards: name, input, output, n device, p device
# the cross-coupled inverter takes the other half's latch node, which meets this half at the axis
set columns {
    cross  other  mid    XMXN2  XMXN1
    in     IN     mid    XMIP2  XMIP1
    stage  mid    drv    XMMN2  XMMN1
    final  drv    CK     XMON2  XMON1
}

# channel tracks, as heights above the p row
set track(other) 1.2
set track(mid) 1.9
set track(drv) 2.6

foreach {name w nf l} $sizes {
    set W($name) $w
    set NF($name) $nf
    set L($name) $l
}

# start from an empty folder, so that no cell of an earlier run is loaded
file delete -force build/layout/rf_buf
file mkdir build/layout/rf_buf
cd build/layout/rf_buf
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

proc via34 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one transistor from the kit's generator in its own tap ring, x at its first odd stripe
# and edge at the diffusion edge on the channel side; even stripes are strapped over the
# rail half and odd ones over the channel half
proc mos {name type x edge side} {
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
    set ym [expr {($yb + $yt) / 2.0}]

    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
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

    # gate bar on the channel side, the fingers joined through poly
    if {$side eq "bottom"} {
        set bar [list [expr {$yb - [lindex $m1pad 1]}] [expr {$yb - [lindex $m1pad 0]}]]
        set po [list [expr {$yb - [lindex $polypad 1]}] [expr {$yb - [lindex $polypad 0]}]]
    } else {
        set bar [list [expr {$yt + [lindex $m1pad 0]}] [expr {$yt + [lindex $m1pad 1]}]]
        set po [list [expr {$yt + [lindex $polypad 0]}] [expr {$yt + [lindex $polypad 1]}]]
    }
    if {$nf > 1} {
        rect poly [expr {$f0 - 0.165}] [lindex $po 0] [expr {$fn + 0.165}] [lindex $po 1]
    }

    # the rail-side pads are joined too, being too small alone
    if {$side eq "bottom"} {
        set y1 [expr {$yt + [lindex $m1pad 0]}]
        set y2 [expr {$yt + [lindex $m1pad 1]}]
    } else {
        set y1 [expr {$yb - [lindex $m1pad 1]}]
        set y2 [expr {$yb - [lindex $m1pad 0]}]
    }
    rect metal1 [expr {$f0 - 0.2}] $y1 [expr {$fn + 0.2}] $y2

    # tap ring centre lines, from the well edge
    set ring [list [expr {$by1 + 0.265}] [expr {$by2 - 0.265}] [expr {($bx2 - $bx1) / 2.0 - 0.29}]]
    return [dict create xc $xc yb $yb yt $yt ym $ym x0 $x0 xn $xn f0 $f0 fn $fn \
        even $even odd $odd bar $bar ring $ring nf $nf p $p]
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
set vdd_rail {0 1.6}
set ptop [expr {1.6 + 1.0 + $wp}]
set nbot [expr {$ptop + 3.4}]
set vss_rail [list [expr {$nbot + $wn + 1.0}] [expr {$nbot + $wn + 3.0}]]
set top_edge [expr {[lindex $vss_rail 1] + 1.0}]
set axis_end 0.6

# half
load rf_half
edit

# n row under the VSS rail, p row over the VDD rail, channel between
set x 1.9
set vss_in [expr {[lindex $vss_rail 0] + 0.3}]
set vdd_in [expr {[lindex $vdd_rail 1] - 0.3}]
set pright 0
foreach {col in out ndev pdev} $columns {
    set n [mos $ndev nfet $x $nbot bottom]
    set p [mos $pdev pfet $x $ptop top]
    set xg [expr {$x - 0.52}]
    set pright [expr {max($pright, [dict get $p xn] + 0.9)}]

    # gate spine
    set nbar [dict get $n bar]
    set pbar [dict get $p bar]
    rect metal1 [expr {$xg - 0.16}] [lindex $nbar 0] [expr {[dict get $n fn] + 0.145}] [lindex $nbar 1]
    rect metal1 [expr {$xg - 0.16}] [lindex $pbar 0] [expr {[dict get $p fn] + 0.145}] [lindex $pbar 1]
    rect metal1 [expr {$xg - 0.16}] [lindex $pbar 0] [expr {$xg + 0.16}] [lindex $nbar 1]
    if {[info exists track($in)]} {
        set y [expr {$ptop + $track($in)}]
        lappend taps($in) $xg
    } else {
        # input from the bottom edge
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
    link [dict get $n even] $vss_in

    # output
    lassign [dict get $p odd] x1 y1 x2 y2
    set ylow [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $n odd] x1 y1 x2 y2
    rect metal2 [expr {$x - 0.2}] $ylow [expr {$x + 0.2}] [expr {($y1 + $y2) / 2.0}]
    if {[info exists track($out)]} {
        via23 $x [expr {$ptop + $track($out)}]
        lappend taps($out) $x
    } else {
        # bus driver: up through the n row to the top edge, where the clock bus runs
        set y1 [expr {[dict get $n yb] + 0.1}]
        set y2 [expr {[dict get $n ym] - 0.17}]
        rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.1}] [expr {$x + 0.2}] [expr {$y2 + 0.1}]
        rect via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
        rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.05}] [expr {$x + 0.2}] $top_edge
        set pin($out) $x
    }

    set nfmax [expr {max([dict get $n nf], [dict get $p nf])}]
    set x [expr {$x + ($nfmax - 1) * [dict get $n p] + 2.19}]
}
set half_w [expr {$x - 0.9}]

# channel tracks; both latch tracks run on to the axis
lappend taps(other) $axis_end
lappend taps(mid) $axis_end
set names {}
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    set y [expr {$ptop + $track($net)}]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    lappend names $net metal3 [lindex $xs end] $y
}

# rails, which the mirror image continues
foreach rail [list $vdd_rail $vss_rail] {
    lassign $rail y1 y2
    rect metal1 0 $y1 $half_w $y2
    rect metal2 0 $y1 $half_w $y2
    rect via1 0.2 [expr {$y1 + 0.2}] [expr {$half_w - 0.2}] [expr {$y2 - 0.2}]
}

# one well under the p row
rect nwell 0 [expr {$ptop - $wp - 1.1}] $pright [expr {$ptop + 1.1}]
save rf_half

# top cell
load rf_buf
edit
box values 0 0 0 0
getcell rf_half h child 0 0 parent 0 0
getcell rf_half child 0 0 parent 0 0

# latch crossover at the axis: the left half's latch node to the right cross-coupled gate on
# metal4, the right one's to the left gate on metal2. The two routes cannot be mirror images of
# each other, so this is the only place where the halves differ.
set y_other [expr {$ptop + $track(other)}]
set y_mid [expr {$ptop + $track(mid)}]
via34 [expr {-$axis_end}] $y_mid
via34 $axis_end $y_other
rect metal4 [expr {-$axis_end - 0.2}] [expr {$y_mid - 0.2}] [expr {$axis_end + 0.2}] [expr {$y_mid + 0.2}]
rect metal4 [expr {$axis_end - 0.2}] [expr {$y_other - 0.2}] [expr {$axis_end + 0.2}] [expr {$y_mid + 0.2}]
via23 [expr {-$axis_end}] $y_other
via23 $axis_end $y_mid
rect metal2 [expr {-$axis_end - 0.2}] [expr {$y_other - 0.2}] [expr {$axis_end + 0.2}] [expr {$y_other + 0.2}]
rect metal2 [expr {$axis_end - 0.2}] [expr {$y_other - 0.2}] [expr {$axis_end + 0.2}] [expr {$y_mid + 0.2}]

# ports, in the schematic's order
set ports [list \
    INP  metal3 $pin(IN) 0.2 \
    INN  metal3 [expr {-$pin(IN)}] 0.2 \
    CKP  metal3 [expr {-$pin(CK)}] [expr {$top_edge - 0.2}] \
    CKN  metal3 $pin(CK) [expr {$top_edge - 0.2}] \
    VDD  metal2 0 [expr {[lindex $vdd_rail 0] + 0.8}] \
    VSS  metal2 0 [expr {[lindex $vss_rail 0] + 1.0}]]
set index 1
foreach {name layer x y} $ports {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $layer
    port make $index
    incr index
}

# inner nets named as in the schematic, the INN path on the left and the INP path on the right
foreach {net layer x y} $names {
    if {$net eq "other"} {
        continue
    }
    foreach {side name} [list -1 [string map {mid midn drv drvp} $net] 1 [string map {mid midp drv drvn} $net]] {
        set xs [expr {$side * $x}]
        rect $layer [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$y + 0.15}]
        label $name c $layer
    }
}

select top cell
puts [format "rf_buf %.2f x %.2f um" [expr {2 * $half_w}] $top_edge]
writeall force

# own extraction, the identical fingers of each transistor written once with a multiplier,
# as for pa_cell; mult keeps the whole device's area in the kit's mismatch term
flatten rf_buf_flat
load rf_buf_flat
extract all
ext2spice cthresh 0
ext2spice -o rf_buf_flat.spice

set devices [dict create]
set others {}
set in [open rf_buf_flat.spice]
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

set out [open rf_buf.spice w]
puts $out "* rf_buf, extracted by Magic, parallel fingers written once"
puts $out ".subckt rf_buf INP INN CKP CKN VDD VSS"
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
puts $out ".ends rf_buf"
close $out
quit -noprompt
