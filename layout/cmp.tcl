# transistors as in cells/cmp.spice: name, type, W (um, all fingers), fingers, L (um),
# drain, gate, source, and where the drain and source straps leave the row
set transistors {
    XMT    nfet 16  4 2    ptail nb    VSS   up   down
    XMB    nfet 4   1 2    nb    nb    VSS   up   down
    XMA1A  nfet 16  2 1    cn    INP   ptail up   down
    XMA1B  nfet 16  2 1    cn    INP   ptail up   down
    XMA2A  nfet 16  2 1    cp    INN   ptail up   down
    XMA2B  nfet 16  2 1    cp    INN   ptail up   down
    XMDA   nfet 8   1 1    VSS   VSS   VSS   -    -
    XMDB   nfet 8   1 1    VSS   VSS   VSS   -    -
    XMC1   nfet 8   4 0.5  an    VDD   cn    up   down
    XMC2   nfet 8   4 0.5  ap    VDD   cp    up   down
    XM0    nfet 4   2 0.15 tail  CLK   VSS   down up
    XM1    nfet 8   4 0.5  xn    ap    tail  up   down
    XM2    nfet 8   4 0.5  xp    an    tail  up   down
    XM3    nfet 4   1 0.3  outn  outp  xn    up   down
    XM4    nfet 4   1 0.3  outp  outn  xp    up   down
    XMB1   nfet 0.5 1 0.15 sn    outn  VSS   up   down
    XMB3   nfet 0.5 1 0.15 sp    outp  VSS   up   down
    XM11   nfet 0.5 1 0.15 qb    sn    VSS   up   down
    XM12   nfet 0.5 1 0.15 qb    q     VSS   up   down
    XM15   nfet 0.5 1 0.15 q     sp    VSS   up   down
    XM16   nfet 0.5 1 0.15 q     qb    VSS   up   down
    XM19   nfet 1   1 0.15 OUT   qb    VSS   up   down
    XM5    pfet 2   1 0.15 outn  outp  VDD   down up
    XM6    pfet 2   1 0.15 outp  outn  VDD   down up
    XM7    pfet 1   1 0.15 outn  CLK   VDD   down up
    XM8    pfet 1   1 0.15 outp  CLK   VDD   down up
    XM9    pfet 1   1 0.15 xn    CLK   VDD   down up
    XM10   pfet 1   1 0.15 xp    CLK   VDD   down up
    XMB2   pfet 1   1 0.15 sn    outn  VDD   down up
    XMB4   pfet 1   1 0.15 sp    outp  VDD   down up
    XM13   pfet 1   1 0.15 sqb   sn    VDD   up   up
    XM14   pfet 1   1 0.15 qb    q     sqb   down up
    XM17   pfet 1   1 0.15 sq    sp    VDD   up   up
    XM18   pfet 1   1 0.15 q     qb    sq    down up
    XM20   pfet 2   1 0.15 OUT   qb    VDD   down up
}

# resistors in series segments of one array each: name, type, segments, segment l (um), ends
set resistors {
    XRL1  0p69 4  9.9   VDD an
    XRL2  0p69 4  9.9   VDD ap
    XRB   0p35 14 9.72  VDD nb
}

# output capacitors: name, side (um), top plate, bottom plate
set capacitors {
    XCA1  2.4 an VSS
    XCA2  2.4 ap VSS
}

# rows from the bottom: type, centre device, devices from the axis to the left, and to the right
# the n side of the latch is on the left, so its preamp half (INN, cp, ap) is there too
set rows {
    n   XMT   {}                                  {XMB}
    n   {}    {XMA2A XMA1A XMDA}                  {XMA2B XMA1B XMDB}
    n   {}    {XMC2}                              {XMC1}
    r   XRB   {XCA2 XRL2}                         {XCA1 XRL1}
    n   XM0   {XM1}                               {XM2}
    n   {}    {XM3 XMB1 XM12 XM11}                {XM4 XMB3 XM16 XM15 XM19}
    p   {}    {XM5 XM7 XM9 XMB2 XM14 XM13}        {XM6 XM8 XM10 XMB4 XM18 XM17 XM20}
}
set gap 0.6
set track_pitch 0.8

# track orders, from the bottom, in the channels where the latch's pairs run. each net of
# a pair sees its mirror image's neighbours, and a blank track (-) stands opposite a net
# that has no twin, so that wiring loads the two sides equally
set order_of(3) {VDD nb - ap an - VSS}
set order_of(5) {CLK - xn ap an xp - VSS}
set order_of(6) {OUT qb q sn sp - xn outn outp xp - CLK}

# start from an empty folder, so that no cell of an earlier run is loaded
file delete -force build/layout/cmp
file mkdir build/layout/cmp
cd build/layout/cmp
snap internal

proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via12 {x y} {
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
}

proc via23 {x y} {
    square via2 $x $y 0.14
    square metal3 $x $y 0.2
}

proc via34 {x y} {
    square via3 $x $y 0.16
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
}

proc pitch {l} {
    return [expr {$l + 0.33}]
}

# generate every device apart first, so that the rows can be packed from their sizes; the kit
# refuses to place two equal cells at the same spot
load cmp
edit
set spot 0
proc apart {} {
    global spot
    incr spot
    box values [u [expr {$spot * 40.0}]] [u -400] [u [expr {$spot * 40.0}]] [u -400]
}
foreach {name type w nf l d g s drain_dir source_dir} $transistors {
    set wf [expr {double($w) / $nf}]
    set params [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set params w [format %.3f $wf]
    dict set params l $l
    dict set params nf $nf
    dict set params [expr {$type eq "nfet" ? "viagb" : "viagt"}] 100
    apart
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$params
    set dev($name) [dict create kind mos type $type wf $wf nf $nf l $l d $d g $g s $s \
        dird $drain_dir dirs $source_dir]
}
foreach {name type segments l a b} $resistors {
    set params [sky130::sky130_fd_pr__res_high_po_${type}_defaults]
    dict set params l $l
    dict set params nx $segments
    apart
    magic::gencell sky130::sky130_fd_pr__res_high_po_${type} $name {*}$params
    set width [expr {$type eq "0p35" ? 0.35 : 0.69}]
    set dev($name) [dict create kind res segments $segments pitch [expr {$width + 0.48}] a $a b $b]
}
foreach {name side top bottom} $capacitors {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    apart
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    set dev($name) [dict create kind cap top $top bottom $bottom]
}
foreach name [array names dev] {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    dict set dev($name) width [expr {($x2 - $x1) / 200.0}]
    dict set dev($name) height [expr {($y2 - $y1) / 200.0}]
    select clear
}

# pack each row outwards from the axis; devices right of it take their pins in mirror image
set index 0
foreach {type centre left right} $rows {
    set members {}
    set edge_left 0
    set edge_right 0
    if {$centre ne {}} {
        set half [expr {[dict get $dev($centre) width] / 2.0}]
        dict set dev($centre) xc 0
        dict set dev($centre) flip 0
        set edge_left [expr {-$half - $gap / 2.0}]
        set edge_right [expr {$half + $gap / 2.0}]
        lappend members $centre
    }
    foreach name $left {
        set width [dict get $dev($name) width]
        dict set dev($name) xc [expr {$edge_left - $gap / 2.0 - $width / 2.0}]
        dict set dev($name) flip 0
        set edge_left [expr {$edge_left - $gap - $width}]
        lappend members $name
    }
    foreach name $right {
        set width [dict get $dev($name) width]
        dict set dev($name) xc [expr {$edge_right + $gap / 2.0 + $width / 2.0}]
        dict set dev($name) flip 1
        set edge_right [expr {$edge_right + $gap + $width}]
        lappend members $name
    }
    set row($index) [dict create type $type members $members]
    foreach name $members {
        dict set dev($name) rindex $index
    }
    incr index
}
set nrows $index

# pins: net, channel, x, whether the stub comes from the row below or above, and its layer.
# channel i lies under row i, and channel nrows over the top row
set pins {}
proc pin {net channel x from {layer metal2}} {
    global pins
    lappend pins [list $net $channel $x $from $layer]
}

foreach name [array names dev] {
    set r [dict get $dev($name) rindex]
    set xc [dict get $dev($name) xc]
    set flip [dict get $dev($name) flip]
    set outer [expr {$flip ? 1 : -1}]
    switch [dict get $dev($name) kind] {
        mos {
            set nf [dict get $dev($name) nf]
            set p [pitch [dict get $dev($name) l]]
            set x0 [expr {$xc - $nf * $p / 2.0}]
            set xn [expr {$xc + $nf * $p / 2.0}]
            if {[dict get $dev($name) d] eq "VSS" && [dict get $dev($name) g] eq "VSS"} {
                continue
            }
            set xg [expr {$flip ? $xn + 0.5 : $x0 - 0.5}]
            dict set dev($name) xg $xg
            if {[dict get $dev($name) type] eq "nfet"} {
                pin [dict get $dev($name) g] [expr {$r + 1}] $xg below
            } else {
                pin [dict get $dev($name) g] $r $xg above
            }
            if {$nf == 1} {
                set xs [expr {$flip ? $xn : $x0}]
                set xd [expr {$flip ? $x0 : $xn}]
            } else {
                set xs $xc
                set xd $xc
            }
            dict set dev($name) xs $xs
            dict set dev($name) xd $xd
            foreach term {d s} x [list $xd $xs] {
                if {[dict get $dev($name) dir$term] eq "up"} {
                    pin [dict get $dev($name) $term] [expr {$r + 1}] $x below
                } else {
                    pin [dict get $dev($name) $term] $r $x above
                }
            }
        }
        res {
            set n [dict get $dev($name) segments]
            set pr [dict get $dev($name) pitch]
            set xa [expr {$xc - $outer * ($n - 1) * $pr / 2.0}]
            set xb [expr {$xc + $outer * ($n - 1) * $pr / 2.0}]
            dict set dev($name) xa $xa
            dict set dev($name) xb $xb
            pin [dict get $dev($name) a] $r $xa above
            pin [dict get $dev($name) b] $r $xb above
        }
        cap {
            # the kit's cell has its bottom-plate contact column on one side; it is turned to face outwards
            set w [dict get $dev($name) width]
            set left [expr {$xc - $w / 2.0}]
            if {$flip} {
                set xtop [expr {$left + 1.575}]
                set xbot [expr {$left + 4.35}]
            } else {
                set xtop [expr {$left + $w - 1.575}]
                set xbot [expr {$left + $w - 4.35}]
            }
            dict set dev($name) xtop $xtop
            dict set dev($name) xbot $xbot
            pin [dict get $dev($name) top] $r $xtop above metal4
            pin [dict get $dev($name) bottom] $r $xbot above metal4
        }
    }
}

# block extents; VSS rails run from a spine on the left, VDD's from the right edge
set xmin 0
set xmax 0
foreach name [array names dev] {
    set half [expr {[dict get $dev($name) width] / 2.0}]
    set xmin [expr {min($xmin, [dict get $dev($name) xc] - $half)}]
    set xmax [expr {max($xmax, [dict get $dev($name) xc] + $half)}]
}
set x_left [expr {$xmin - 1.6}]
set x_right [expr {$xmax + 1.2}]
set x_tap_vss [expr {$x_left + 0.95}]
set x_tap_vdd [expr {$x_right - 0.6}]

# rails: one under every n row and resistor row for its ring, one over the p row
for {set c 0} {$c <= $nrows} {incr c} {
    set rail($c) {}
    if {$c < $nrows && [dict get $row($c) type] ne "p"} {
        set rail($c) [list VSS top]
    }
    if {$c == $nrows} {
        set rail($c) [list VDD bottom]
    }
}

# nets of each channel, and the stubs that constrain their order: a stub from below that
# passes the place of a stub from above must end on a lower track
for {set c 0} {$c <= $nrows} {incr c} {
    set nets($c) {}
}
foreach item $pins {
    lassign $item net c x from layer
    if {[lsearch -exact $nets($c) $net] < 0} {
        lappend nets($c) $net
    }
}
for {set c 0} {$c <= $nrows} {incr c} {
    foreach item $pins {
        lassign $item net pc x from layer
        if {$pc == $c && $layer eq "metal2"} {
            lappend stubs($c,$from) [list $net $x]
        }
    }
    foreach from {below above} {
        if {![info exists stubs($c,$from)]} {
            continue
        }
        foreach first $stubs($c,$from) {
            foreach second $stubs($c,$from) {
                lassign $first n1 x1
                lassign $second n2 x2
                if {$n1 ne $n2 && abs($x1 - $x2) < 0.46} {
                    puts "channel $c: $n1 and $n2 stubs from $from too close at $x1 and $x2"
                }
            }
        }
    }
    set edges {}
    if {[info exists stubs($c,below)] && [info exists stubs($c,above)]} {
        foreach lower $stubs($c,below) {
            foreach upper $stubs($c,above) {
                lassign $lower n1 x1
                lassign $upper n2 x2
                if {$n1 ne $n2 && abs($x1 - $x2) < 0.5} {
                    lappend edges [list $n1 $n2]
                }
            }
        }
    }
    # order by the constraints, and otherwise by the mean height that the stubs come from
    set order {}
    set left $nets($c)
    while {[llength $left] > 0} {
        set ready {}
        foreach net $left {
            set blocked 0
            foreach edge $edges {
                if {[lindex $edge 1] eq $net && [lsearch -exact $left [lindex $edge 0]] >= 0} {
                    set blocked 1
                }
            }
            if {!$blocked} {
                set score 0
                foreach item $pins {
                    lassign $item n pc x from layer
                    if {$pc == $c && $n eq $net} {
                        set score [expr {$score + ($from eq "above" ? 1 : -1)}]
                    }
                }
                lappend ready [list $net $score]
            }
        }
        if {[llength $ready] == 0} {
            error "channel $c: stubs cross in a cycle among $left"
        }
        set net [lindex [lsort -integer -index 1 $ready] 0 0]
        lappend order $net
        set left [lsearch -all -inline -not -exact $left $net]
    }
    set nets($c) $order
    set slots($c) $order
    if {[info exists order_of($c)]} {
        foreach edge $edges {
            lassign $edge lower upper
            if {[lsearch -exact $order_of($c) $lower] > [lsearch -exact $order_of($c) $upper]} {
                error "channel $c: $lower must lie under $upper"
            }
        }
        if {[lsort [lsearch -all -inline -not -exact $order_of($c) -]] ne [lsort $order]} {
            error "channel $c holds $order"
        }
        set slots($c) $order_of($c)
    }
}

# heights: channel, row, channel, ... from y = 0
set y 0
for {set c 0} {$c <= $nrows} {incr c} {
    set base $y
    if {[lindex $rail($c) 1] eq "bottom"} {
        set rail_y($c) [list [expr {$y + 0.15}] [expr {$y + 0.65}]]
        set base [expr {$y + 0.65}]
    }
    set ntracks [llength $slots($c)]
    set k 0
    foreach net $slots($c) {
        if {$net ne "-"} {
            set track($c,$net) [expr {$base + 0.6 + $k * $track_pitch}]
        }
        incr k
    }
    set y [expr {$base + 0.6 + max(0, $ntracks - 1) * $track_pitch + 0.6}]
    if {[lindex $rail($c) 1] eq "top"} {
        set rail_y($c) [list $y [expr {$y + 0.5}]]
        set y [expr {$y + 0.65}]
    }
    if {$c == $nrows} {
        break
    }

    # row: n rows stand on their bottom edge, the p row hangs from its top edge
    set type [dict get $row($c) type]
    set height 0
    foreach name [dict get $row($c) members] {
        set height [expr {max($height, [dict get $dev($name) height])}]
    }
    foreach name [dict get $row($c) members] {
        set h [dict get $dev($name) height]
        if {$type eq "p"} {
            dict set dev($name) yc [expr {$y + $height - $h / 2.0}]
        } elseif {[dict get $dev($name) kind] eq "cap"} {
            dict set dev($name) yc [expr {$y + 0.8 + $h / 2.0}]
        } else {
            dict set dev($name) yc [expr {$y + $h / 2.0}]
        }
    }
    set row_y($c) [list $y [expr {$y + $height}]]
    set y [expr {$y + $height}]
}
set top_edge $y

# risers on metal4 for the nets in more than one channel, each near the middle of its pins
# and clear of the others and of the capacitors
set keepout {}
foreach name [array names dev] {
    if {[dict get $dev($name) kind] eq "cap"} {
        set half [expr {[dict get $dev($name) width] / 2.0 + 0.6}]
        lappend keepout [list [expr {[dict get $dev($name) xc] - $half}] [expr {[dict get $dev($name) xc] + $half}]]
    }
}
set risers {}
set riser_nets {}
for {set c 0} {$c <= $nrows} {incr c} {
    foreach net $nets($c) {
        lappend channels_of($net) $c
        if {[lsearch -exact $riser_nets $net] < 0} {
            lappend riser_nets $net
        }
    }
}
foreach net $riser_nets {
    if {[llength $channels_of($net)] < 2 || $net eq "VSS"} {
        continue
    }
    set sum 0
    set count 0
    foreach item $pins {
        lassign $item n c x
        if {$n eq $net} {
            set sum [expr {$sum + $x}]
            incr count
        }
    }
    set cs [lsort -integer $channels_of($net)]
    set y1 $track([lindex $cs 0],$net)
    set y2 $track([lindex $cs end],$net)
    set start [expr {round($sum / $count * 10) / 10.0}]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10 12 -12 14 -14 16 -16 18 -18 20 -20 24 -24 28 -28} {
        set x [expr {$start + $step * 0.4}]
        set clear [expr {$x > $x_left + 2 && $x < $x_right - 2}]
        foreach range $keepout {
            if {$x > [lindex $range 0] && $x < [lindex $range 1]} {
                set clear 0
            }
        }
        foreach other $risers {
            lassign $other on ox oy1 oy2
            if {abs($x - $ox) < 0.8 && $y1 < $oy2 + 0.5 && $y2 > $oy1 - 0.5} {
                set clear 0
            }
        }
        if {$clear} {
            break
        }
    }
    lappend risers [list $net $x $y1 $y2]
    foreach c $cs {
        pin $net $c $x riser metal4
    }
}

# supply taps at the channel ends
for {set c 0} {$c <= $nrows} {incr c} {
    if {[lsearch -exact $nets($c) VSS] >= 0} {
        pin VSS $c $x_tap_vss rail
    }
    if {[lsearch -exact $nets($c) VDD] >= 0 && [lindex $rail($c) 0] eq "VDD"} {
        pin VDD $c $x_tap_vdd rail
    }
}

# place the devices
foreach name [array names dev] {
    select cell $name
    if {[dict get $dev($name) kind] eq "cap" && ![dict get $dev($name) flip]} {
        sideways
    }
    lassign [box values] x1 y1 x2 y2
    move to [expr {[u [dict get $dev($name) xc]] - ($x2 - $x1) / 2}] \
        [expr {[u [dict get $dev($name) yc]] - ($y2 - $y1) / 2}]
    select clear
}

# transistor wiring: stripe straps, gate bars on both sides, the gate's via at the outer end,
# and the ring tie into the rail
foreach name [array names dev] {
    if {[dict get $dev($name) kind] ne "mos"} {
        continue
    }
    dict with dev($name) {
        set p [pitch $l]
        set x0 [expr {$xc - $nf * $p / 2.0}]
        set xn [expr {$xc + $nf * $p / 2.0}]
        set f0 [expr {$x0 + $p / 2.0}]
        set fn [expr {$xn - $p / 2.0}]
        set yb [expr {$yc - $wf / 2.0}]
        set yt [expr {$yc + $wf / 2.0}]
        if {$type eq "nfet"} {
            set pad {0.16 0.39}
        } else {
            set pad {0.205 0.435}
        }
        set top [list [expr {$yt + [lindex $pad 0]}] [expr {$yt + [lindex $pad 1]}]]
        set bottom [list [expr {$yb - [lindex $pad 1]}] [expr {$yb - [lindex $pad 0]}]]
        rect metal1 [expr {$f0 - 0.2}] [lindex $top 0] [expr {$fn + 0.2}] [lindex $top 1]
        rect metal1 [expr {$f0 - 0.2}] [lindex $bottom 0] [expr {$fn + 0.2}] [lindex $bottom 1]

        # ring tie
        set half [expr {$width / 2.0 - 0.29}]
        set rc $rindex
        if {$type eq "nfet"} {
            set ring [expr {$yc - $height / 2.0 + 0.265}]
            rect metal1 [expr {$xc - $half}] $ring [expr {$xc + $half}] [lindex $rail_y($rc) 1]
        } else {
            set ring [expr {$yc + $height / 2.0 - 0.265}]
            rect metal1 [expr {$xc - $half}] $ring [expr {$xc + $half}] [lindex $rail_y([expr {$rc + 1}]) 0]
        }

        # dummies: stripes, gate and ring in one piece of metal1
        if {$d eq "VSS" && $g eq "VSS"} {
            rect metal1 [expr {$x0 - 0.13}] $ring [expr {$xn + 0.13}] [expr {$yb + 0.3}]
            continue
        }

        # straps
        if {$nf == 1} {
            foreach sx [list $x0 $xn] {
                rect metal1 [expr {$sx - 0.13}] $yb [expr {$sx + 0.13}] $yt
                rect via1 [expr {$sx - 0.13}] [expr {$yb + 0.03}] [expr {$sx + 0.13}] [expr {$yt - 0.03}]
                rect metal2 [expr {$sx - 0.13}] $yb [expr {$sx + 0.13}] $yt
            }
            set mid(d) $yc
            set mid(s) $yc
        } else {
            set upper [list [expr {$yc + 0.15}] $yt]
            set lower [list $yb [expr {$yc - 0.15}]]
            set oddspan [expr {$dird eq "up" ? $upper : $lower}]
            set evenspan [expr {$dird eq "up" ? $lower : $upper}]
            foreach {first strap term} [list 0 $evenspan s 1 $oddspan d] {
                lassign $strap y1 y2
                for {set i $first} {$i <= $nf} {incr i 2} {
                    set sx [expr {$x0 + $i * $p}]
                    rect metal1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
                    rect via1 [expr {$sx - 0.13}] [expr {$y1 + 0.03}] [expr {$sx + 0.13}] [expr {$y2 - 0.03}]
                }
                set last [expr {$nf - (($nf - $first) % 2)}]
                rect metal2 [expr {$x0 + $first * $p - 0.15}] $y1 [expr {$x0 + $last * $p + 0.15}] $y2
                set mid($term) [expr {($y1 + $y2) / 2.0}]
            }
        }
        dict set dev($name) ymid_d $mid(d)
        dict set dev($name) ymid_s $mid(s)

        # gate via at the outer end of the bar on the channel side. short fingers are
        # contacted on alternate sides, so they are joined in poly on this side too
        set bar [expr {$type eq "nfet" ? $top : $bottom}]
        if {$nf > 1} {
            set reach [expr {$type eq "nfet" ? 0.44 : 0.485}]
            if {$type eq "nfet"} {
                rect poly [expr {$f0 - 0.165}] [expr {$yt + 0.11}] [expr {$fn + 0.165}] [expr {$yt + $reach}]
            } else {
                rect poly [expr {$f0 - 0.165}] [expr {$yb - $reach}] [expr {$fn + 0.165}] [expr {$yb - 0.11}]
            }
        }
        set yg [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
        rect metal1 [expr {min($xg - 0.16, $f0 - 0.2)}] [lindex $bar 0] [expr {max($xg + 0.16, $fn + 0.2)}] [lindex $bar 1]
        rect metal1 [expr {$xg - 0.16}] [expr {$yg - 0.25}] [expr {$xg + 0.16}] [expr {$yg + 0.25}]
        via12 $xg $yg
        dict set dev($name) ymid_g $yg
    }
}

# resistor arrays: segments joined in a snake, the ends on the bottom contacts
foreach name [array names dev] {
    if {[dict get $dev($name) kind] ne "res"} {
        continue
    }
    dict with dev($name) {
        set bb [expr {$yc - $height / 2.0}]
        set bt [expr {$yc + $height / 2.0}]
        set low [list [expr {$bb + 0.86}] [expr {$bb + 2.965}]]
        set high [list [expr {$bt - 2.965}] [expr {$bt - 0.86}]]
        set x_first [expr {$xc - ($segments - 1) * $pitch / 2.0}]
        for {set i 0} {$i < $segments - 1} {incr i} {
            set link [expr {$i % 2 == 0 ? $high : $low}]
            set xs [expr {$x_first + $i * $pitch}]
            rect metal1 [expr {$xs - 0.12}] [lindex $link 0] [expr {$xs + $pitch + 0.12}] [expr {[lindex $link 0] + 0.6}]
        }
        set yend [expr {[lindex $low 0] + 1.4}]
        foreach x [list $xa $xb] {
            rect metal1 [expr {$x - 0.16}] [expr {$yend - 0.3}] [expr {$x + 0.16}] [expr {$yend + 0.3}]
            via12 $x $yend
        }
        dict set dev($name) yend $yend
        set half [expr {$width / 2.0 - 0.29}]
        rect metal1 [expr {$xc - $half}] [expr {$bb + 0.265}] [expr {$xc + $half}] [lindex $rail_y($rindex) 1]
    }
}

# stubs from each terminal to its track; a stub that lands next to another one of its net
# shares that via, since two vias so close break the via2 spacing
proc track_via {x y} {
    global landed
    if {[info exists landed($y)]} {
        foreach other $landed($y) {
            if {abs($other - $x) < 0.6} {
                rect metal2 [expr {min($x, $other) - 0.16}] [expr {$y - 0.16}] [expr {max($x, $other) + 0.16}] [expr {$y + 0.16}]
                return
            }
        }
    }
    lappend landed($y) $x
    via23 $x $y
}
proc stub {layer x y1 y2} {
    set low [expr {min($y1, $y2) - 0.2}]
    set high [expr {max($y1, $y2) + 0.2}]
    if {$layer eq "metal2"} {
        rect metal2 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    } else {
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }
}
foreach name [array names dev] {
    set r [dict get $dev($name) rindex]
    switch [dict get $dev($name) kind] {
        mos {
            if {![dict exists $dev($name) ymid_g]} {
                continue
            }
            set type [dict get $dev($name) type]
            set gc [expr {$type eq "nfet" ? $r + 1 : $r}]
            set net [dict get $dev($name) g]
            stub metal2 [dict get $dev($name) xg] [dict get $dev($name) ymid_g] $track($gc,$net)
            track_via [dict get $dev($name) xg] $track($gc,$net)
            foreach term {d s} {
                set net [dict get $dev($name) $term]
                set c [expr {[dict get $dev($name) dir$term] eq "up" ? $r + 1 : $r}]
                set x [dict get $dev($name) x$term]
                stub metal2 $x [dict get $dev($name) ymid_$term] $track($c,$net)
                track_via $x $track($c,$net)
            }
        }
        res {
            foreach term {a b} {
                set net [dict get $dev($name) $term]
                set x [dict get $dev($name) x$term]
                stub metal2 $x [dict get $dev($name) yend] $track($r,$net)
                track_via $x $track($r,$net)
            }
        }
        cap {
            set h [dict get $dev($name) height]
            set yb [expr {[dict get $dev($name) yc] - $h / 2.0}]
            foreach term {top bottom} x [list [dict get $dev($name) xtop] [dict get $dev($name) xbot]] start {0.6 0.3} {
                set net [dict get $dev($name) $term]
                stub metal4 $x [expr {$yb + $start}] $track($r,$net)
                via34 $x $track($r,$net)
            }
        }
    }
}

# tracks, risers and supply taps
foreach item $pins {
    lassign $item net c x
    lappend extent($c,$net) $x
}
foreach key [array names extent] {
    lassign [split $key ,] c net
    set xs [lsort -real $extent($key)]
    set y $track($c,$net)
    set x1 [expr {[lindex $xs 0] - 0.2}]
    rect metal3 $x1 [expr {$y - 0.2}] [expr {max([lindex $xs end] + 0.2, $x1 + 0.8)}] [expr {$y + 0.2}]
}
foreach riser $risers {
    lassign $riser net x y1 y2
    rect metal4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    foreach c $channels_of($net) {
        via34 $x $track($c,$net)
    }
}
for {set c 0} {$c <= $nrows} {incr c} {
    if {$rail($c) eq {}} {
        continue
    }
    lassign $rail_y($c) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set net [lindex $rail($c) 0]
    rect metal1 $x_left $y1 $x_right $y2
    if {[info exists track($c,$net)]} {
        set x [expr {$net eq "VSS" ? $x_tap_vss : $x_tap_vdd}]
        via23 $x $track($c,$net)
        rect metal2 [expr {$x - 0.16}] [expr {min($ym, $track($c,$net)) - 0.2}] [expr {$x + 0.16}] [expr {max($ym, $track($c,$net)) + 0.2}]
        via12 $x $ym
    }
}

# VSS spine, and one well over the p row
set vss_low [lindex $rail_y(0) 0]
set vss_high 0
for {set c 0} {$c < $nrows} {incr c} {
    if {[lindex $rail($c) 0] eq "VSS"} {
        set vss_high [lindex $rail_y($c) 1]
    }
}
rect metal1 $x_left $vss_low [expr {$x_left + 0.6}] $vss_high
for {set r 0} {$r < $nrows} {incr r} {
    if {[dict get $row($r) type] eq "p"} {
        set x1 $xmax
        set x2 $xmin
        foreach name [dict get $row($r) members] {
            set half [expr {[dict get $dev($name) width] / 2.0}]
            set x1 [expr {min($x1, [dict get $dev($name) xc] - $half)}]
            set x2 [expr {max($x2, [dict get $dev($name) xc] + $half)}]
        }
        rect nwell $x1 [lindex $row_y($r) 0] $x2 [lindex $row_y($r) 1]
    }
}

# ports, in the schematic's order, then every other net by its schematic name so that the
# extraction keeps the names that the benches probe
proc track_end {net} {
    global extent track
    foreach key [lsort [array names extent *,$net]] {
        set c [lindex [split $key ,] 0]
        set xs [lsort -real $extent($key)]
        return [list [lindex $xs 0] $track($c,$net)]
    }
}
set index 1
foreach net {INP INN CLK OUT} {
    lassign [track_end $net] x y
    box values [u [expr {$x - 0.15}]] [u [expr {$y - 0.15}]] [u [expr {$x + 0.15}]] [u [expr {$y + 0.15}]]
    label $net c metal3
    port make $index
    incr index
}
lassign $rail_y($nrows) y1 y2
box values [u [expr {$x_right - 2.0}]] [u $y1] [u [expr {$x_right - 1.5}]] [u $y2]
label VDD c metal1
port make $index
incr index
box values [u $x_left] [u [expr {$vss_low + 0.05}]] [u [expr {$x_left + 0.6}]] [u [expr {$vss_low + 0.45}]]
label VSS c metal1
port make $index

set labelled {INP INN CLK OUT VDD VSS}
foreach key [lsort [array names extent]] {
    set net [lindex [split $key ,] 1]
    if {[lsearch -exact $labelled $net] < 0} {
        lappend labelled $net
        lassign [track_end $net] x y
        box values [u [expr {$x - 0.15}]] [u [expr {$y - 0.15}]] [u [expr {$x + 0.15}]] [u [expr {$y + 0.15}]]
        label $net c metal3
    }
}

select top cell
puts [format "cmp %.2f x %.2f um" [expr {$x_right - $x_left}] $top_edge]
writeall force

drc check
drc catchup
drc count total

# Magic's own extraction, written last
extract all
ext2spice cthresh 0
ext2spice -o cmp.spice
quit -noprompt
