# Stage 2 layout

set root [file normalize [file join [file dirname [info script]] ..]]
set layout_dir [file join $root build layout]
file delete -force [file join $layout_dir cells]
file mkdir [file join $layout_dir cells]
addpath [file join $layout_dir cells]
addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
snap internal
drc off

# Units and shapes

# Coordinates are internal units of 5 nm.
proc um {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc crect {layer x y width height} {
    set x0 [expr {$x - $width / 2}]
    set y0 [expr {$y - $height / 2}]
    rect $layer $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $height}]
}

proc via1 {x y} {
    crect metal1 $x $y 52 72
    crect metal2 $x $y 52 64
    crect via1 $x $y 52 52
}

proc via2 {x y} {
    crect metal2 $x $y 56 76
    crect metal3 $x $y 68 80
    crect via2 $x $y 56 56
}

proc via3 {x y} {
    crect metal3 $x $y 80 80
    crect metal4 $x $y 80 80
    crect via3 $x $y 64 64
}

proc mcon {x y} {
    crect locali $x $y 34 34
    crect metal1 $x $y 46 58
    crect viali $x $y 34 34
}

# Device geometry

# Read the rectangles of a generated device back from its saved view, once per cell.
proc geometry {cell} {
    global layout_dir geometry_cache current_row
    if {[info exists geometry_cache($cell)]} { return $geometry_cache($cell) }
    load $cell
    select top cell
    set bbox [box values]
    save [file join $layout_dir cells $cell]
    set shapes [dict create bbox $bbox]
    set handle [open [file join $layout_dir cells $cell.mag]]
    set layer ""
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $handle
    load [dict get $current_row name]
    set geometry_cache($cell) $shapes
    return $shapes
}

proc extent {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

# Rows

# A row is its own cell. Devices sit on y = 0 from left to right, and every terminal ends in a
# via pad whose metal2 (or metal4) stub is drawn later, up or down to its net's track.
proc row_begin {name} {
    global current_row
    set current_row [dict create name $name x 0 pins {} clearance 0]
    cellname create $name
    load $name
}

proc row_end {} {
    global current_row rows
    lappend rows $current_row
}

# Capacitor rows keep unrelated metal3 (the tracks) 1.34 um from the top plates.
proc clearance {width} {
    global current_row
    dict set current_row clearance $width
}

proc gap {width} {
    global current_row
    dict set current_row x [expr {[dict get $current_row x] + $width}]
}

proc pin {x y direction net {layer metal2}} {
    global current_row
    dict lappend current_row pins [list $x $y $direction $net $layer]
}

# Place a cell with its bounding box at the row cursor and return its origin.
proc place {cell bbox} {
    global current_row
    lassign $bbox x0 y0 x1 y1
    set ox [expr {[dict get $current_row x] - $x0}]
    set oy [expr {-$y0}]
    box values $ox $oy $ox $oy
    getcell $cell child 0 0
    dict set current_row x [expr {$ox + $x1 + [um 1.4]}]
    return [list $ox $oy]
}

# MOS device with its width as in the schematic (all fingers).
proc mos {model width length fingers nets} {
    set finger [expr {$width / double($fingers)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $finger l $length nf $fingers guard 1 viagl 100]
    set shapes [geometry $cell]
    lassign [place $cell [dict get $shapes bbox]] ox oy

    set diffs {}
    foreach layer {ndiff pdiff} {
        if {[dict exists $shapes $layer]} { lappend diffs {*}[dict get $shapes $layer] }
    }
    lassign [extent $diffs] dx0 dy0 dx1 dy1
    set contacts [dict get $shapes polycont]

    # Sort contacts into source and drain strips, gate pads and the bulk ring
    set strips [dict create]
    set gates_top {}
    set gates_bottom {}
    set ring {}
    foreach r [dict get $shapes viali] {
        lassign $r a b c d
        set cx [expr {($a + $c) / 2}]
        set cy [expr {($b + $d) / 2}]
        set gate 0
        foreach p $contacts { if {[overlaps $r $p]} { set gate 1 } }
        if {$gate} {
            if {$cy > $dy1} { lappend gates_top [list $cx $cy] } else { lappend gates_bottom [list $cx $cy] }
        } elseif {$cx > $dx0 && $cx < $dx1 && $cy > $dy0 && $cy < $dy1} {
            dict set strips $cx [list $b $d]
        } elseif {$cx < $dx0} {
            lappend ring $r
        }
    }

    # Drains up, sources down
    set xs [lsort -integer [dict keys $strips]]
    set index 0
    foreach x $xs {
        lassign [dict get $strips $x] y0 y1
        if {$index % 2} {
            via1 [expr {$ox + $x}] [expr {$oy + $y1 - 32}]
            pin [expr {$ox + $x}] [expr {$oy + $y1 - 32}] up [dict get $nets d]
        } else {
            via1 [expr {$ox + $x}] [expr {$oy + $y0 + 32}]
            pin [expr {$ox + $x}] [expr {$oy + $y0 + 32}] down [dict get $nets s]
        }
        incr index
    }

    # Gate pads joined on metal1 beside the last strip
    set xgate [expr {[lindex $xs end] + 90}]
    foreach group [list $gates_top $gates_bottom] direction {up down} {
        if {![llength $group]} { continue }
        set xmin [lindex [lsort -integer -index 0 $group] 0 0]
        set y [lindex $group 0 1]
        rect metal1 [expr {$ox + $xmin - 20}] [expr {$oy + $y - 23}] [expr {$ox + $xgate + 26}] [expr {$oy + $y + 23}]
        via1 [expr {$ox + $xgate}] [expr {$oy + $y}]
        pin [expr {$ox + $xgate}] [expr {$oy + $y}] $direction [dict get $nets g]
    }

    # Bulk from the ring's left side
    lassign [extent $ring] rx0 ry0 rx1 ry1
    set rx [expr {($rx0 + $rx1) / 2}]
    via1 [expr {$ox + $rx}] [expr {$oy + $ry0 + 32}]
    pin [expr {$ox + $rx}] [expr {$oy + $ry0 + 32}] down [dict get $nets b]
}

# MIM capacitor, top plate up and bottom plate down, both on metal4
proc cap {width length top bottom} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
    set shapes [geometry $cell]
    lassign [place $cell [dict get $shapes bbox]] ox oy
    lassign [extent [dict get $shapes mimcapcontact]] a b c d
    pin [expr {$ox + ($a + $c) / 2}] [expr {$oy + $d - 40}] up $top metal4
    lassign [extent [dict get $shapes via3]] a b c d
    pin [expr {$ox + ($a + $c) / 2}] [expr {$oy + $b + 40}] down $bottom metal4
}

# Poly resistor, drawn as a snake of equal segments when it is long
proc res {model width length segments first second} {
    # Extraction reads a 0.35 um snake as 4.145 um shorter than its segments, less 0.125 um a bend,
    # so the segments are stretched by that.
    if {$segments > 1} {
        set piece [expr {($length + 4.145 - 0.125 * ($segments - 1)) / $segments}]
    } else {
        set piece $length
    }
    set piece [expr {round($piece * 100.0) / 100.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $width l $piece nx $segments snake [expr {$segments > 1}] guard 1]
    set shapes [geometry $cell]
    lassign [place $cell [dict get $shapes bbox]] ox oy
    set heads [lsort -integer -index 0 [dict get $shapes xpolycontact]]
    foreach head $heads net [list $first $second] {
        lassign $head a b c d
        set x [expr {$ox + ($a + $c) / 2}]
        set y [expr {$oy + ($b + $d) / 2}]

        # Narrow heads come without metal1
        set contacted 0
        if {[dict exists $shapes viali]} {
            foreach r [dict get $shapes viali] { if {[overlaps $r $head]} { set contacted 1 } }
        }
        if {!$contacted} { mcon $x $y }
        via1 $x $y
        pin $x $y [expr {$y > $oy ? "up" : "down"}] $net
    }
}

# Standard cells

# Pin points on li1, chosen inside each pin's LEF shape and apart enough for a via stack each.
array set cell_pins {
    inv_1   {1.38 {A {0.48 1.195} Y {0.935 1.2}}}
    inv_2   {1.38 {A {0.27 1.2} Y {0.73 1.2}}}
    inv_4   {2.30 {A {0.6 1.2} Y {2.04 1.2}}}
    nand2_1 {1.38 {B {0.25 1.19} Y {0.685 1.2} A {1.15 1.2}}}
    nor2_1  {1.38 {B {0.25 1.2} Y {0.69 1.2} A {1.13 1.2}}}
    nor2_2  {2.30 {A {0.45 1.175} B {1.365 1.175} Y {2.03 1.2}}}
    a31oi_2 {4.60 {A3 {0.48 1.3} A2 {1.4 1.3} A1 {2.31 1.3} Y {3.41 1.13} B1 {4.15 1.175}}}
    nor3_1  {1.84 {C {0.26 1.16} B {0.785 1.16} Y {1.23 1.4} A {1.62 0.8}}}
    nor3_2  {3.68 {A {0.55 1.18} B {1.66 1.18} C {2.8 1.18} Y {3.36 1.2}}}
    o21ai_1 {1.84 {A1 {0.28 1.16} A2 {0.78 1.16} Y {1.23 1.3} B1 {1.665 1.55}}}
}

# A tap goes before every cell, which ties the wells and spaces the pin stubs.
proc tap {} {
    global current_row
    set x [dict get $current_row x]
    box values $x 0 $x 0
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
    set xc [expr {$x + [um 0.23]}]
    via1 $xc 0
    pin $xc 0 down VSS
    via1 $xc [um 2.72]
    pin $xc [um 2.72] up VDD
    dict set current_row x [expr {$x + [um 0.46]}]
}

proc stdcell {type nets} {
    global current_row cell_pins
    tap
    lassign $cell_pins($type) width points
    set x [dict get $current_row x]
    box values $x 0 $x 0
    getcell sky130_fd_sc_hd__$type child 0 0
    foreach {name point} $points {
        lassign $point px py
        set px [expr {$x + [um $px]}]
        set py [um $py]
        mcon $px $py
        via1 $px $py
        pin $px $py up [dict get $nets $name]
    }
    dict set current_row x [expr {$x + [um $width]}]
}

proc stdrow_end {} {
    tap
    row_end
}

# Assembly

# Rows are stacked with a routing channel between each two. A channel holds one metal3 track for
# every net that the rows beside it reach, the nets of the row below low in the channel and those
# of the row above high, so that stubs from both sides rarely pass each other. Nets that reach
# more than one channel, and every port, get a metal4 trunk right of the rows.
proc assemble {top ports sensitive} {
    global rows
    set pitch [um 0.75]
    set margin [um 0.6]
    set count [llength $rows]

    # Row sizes
    set heights {}
    set lows {}
    set rights {}
    foreach row $rows {
        load [dict get $row name]
        select top cell
        lassign [box values] x0 y0 x1 y1
        lappend heights [expr {$y1 - $y0}]
        lappend lows $y0
        lappend rights $x1
    }
    set width [tcl::mathfunc::max {*}$rights]

    # Channel tracks, lowest first: every net of the row below, then every net of the row above.
    # A net that both rows reach gets a track on each side, joined at its trunk, so that stubs from
    # below and from above never run past each other.
    set channels {}
    for {set k 0} {$k <= $count} {incr k} {
        set below {}
        set above {}
        if {$k > 0} {
            foreach p [dict get [lindex $rows [expr {$k - 1}]] pins] {
                if {[lindex $p 2] eq "up"} { lappend below [lindex $p 3] }
            }
        }
        if {$k < $count} {
            foreach p [dict get [lindex $rows $k] pins] {
                if {[lindex $p 2] eq "down"} { lappend above [lindex $p 3] }
            }
        }
        set order {}
        foreach net [lsort -unique $below] { lappend order [list $net up] }
        foreach net [lsort -unique $above] { lappend order [list $net down] }
        lappend channels $order
    }

    # Vertical positions
    set y 0
    set channel_base {}
    set row_base {}
    for {set k 0} {$k <= $count} {incr k} {
        set low [expr {$k > 0 ? [dict get [lindex $rows [expr {$k - 1}]] clearance] : 0}]
        set high [expr {$k < $count ? [dict get [lindex $rows $k] clearance] : 0}]
        lappend channel_base [expr {$y + $low}]
        set size [expr {2 * $margin + $low + $high + [llength [lindex $channels $k]] * $pitch}]
        set y [expr {$y + max($size, [um 2.0])}]
        if {$k < $count} {
            lappend row_base [expr {$y - [lindex $lows $k]}]
            set y [expr {$y + [lindex $heights $k]}]
        }
    }

    cellname create $top
    load $top
    set k 0
    foreach row $rows {
        box values 0 [lindex $row_base $k] 0 [lindex $row_base $k]
        getcell [dict get $row name] child 0 0
        puts [format "layout: row %s at y = %.2f um, %.2f um wide" [dict get $row name] \
            [expr {[lindex $row_base $k] / 200.0}] [expr {[lindex $rights $k] / 200.0}]]
        incr k
    }

    # Track positions and spans
    set track_y [dict create]
    set spans [dict create]
    set reach [dict create]
    for {set k 0} {$k <= $count} {incr k} {
        set i 0
        foreach track [lindex $channels $k] {
            lassign $track net direction
            dict set track_y "$k $net $direction" [expr {[lindex $channel_base $k] + $margin + $i * $pitch + $pitch / 2}]
            dict lappend reach $net $k
            incr i
        }
    }

    # Report stubs of different nets that run too close to pass each other
    foreach row $rows {
        foreach direction {up down} {
            set list {}
            foreach p [dict get $row pins] { if {[lindex $p 2] eq $direction} { lappend list $p } }
            set list [lsort -integer -index 0 $list]
            for {set i 1} {$i < [llength $list]} {incr i} {
                set a [lindex $list [expr {$i - 1}]]
                set b [lindex $list $i]
                if {[lindex $b 0] - [lindex $a 0] < 72 && [lindex $a 3] ne [lindex $b 3]} {
                    puts "layout: close stubs in [dict get $row name] at x = [expr {[lindex $a 0] / 200.0}] ([lindex $a 3], [lindex $b 3])"
                }
            }
        }
    }

    # Stubs into the channels
    set k 0
    foreach row $rows {
        set base [lindex $row_base $k]
        foreach p [dict get $row pins] {
            lassign $p x y direction net layer
            set y [expr {$y + $base}]
            set channel [expr {$direction eq "up" ? $k + 1 : $k}]
            set key "$channel $net $direction"
            set ty [dict get $track_y $key]
            set half [expr {$layer eq "metal4" ? 30 : 14}]
            rect $layer [expr {$x - $half}] [expr {min($y, $ty)}] [expr {$x + $half}] [expr {max($y, $ty)}]

            # Bridge to a via of the same track that is too close for a second cut
            set near ""
            if {[dict exists $spans $key]} {
                foreach other [dict get $spans $key] {
                    if {abs($other - $x) < 100} { set near $other }
                }
            }
            if {$near ne ""} {
                rect $layer [expr {min($near, $x) - $half}] [expr {$ty - 38}] [expr {max($near, $x) + $half}] [expr {$ty + 38}]
            } elseif {$layer eq "metal4"} {
                via3 $x $ty
            } else {
                via2 $x $ty
            }
            dict lappend spans $key $x
        }
        incr k
    }

    # Trunks
    # Ports keep their trunks right of the widest row, in port order. Every other net that reaches
    # more than one channel gets a trunk just right of the rows beside its channels, the sensitive
    # nets first, so that their tracks stay short. Sensitive trunks keep 4 um from any other trunk,
    # because two trunks at the 1 um pitch couple about 0.25 fF for every um that they run side by side.
    set trunk_x [dict create]
    set trunk_span [dict create]
    set i 0
    foreach net $ports {
        dict set trunk_x $net [expr {$width + [um 3.0] + $i * [um 1.0]}]
        incr i
    }
    set inner {}
    foreach net $sensitive {
        if {[dict exists $reach $net] && [llength [dict get $reach $net]] > 1} { lappend inner $net }
    }
    foreach net [lsort [dict keys $reach]] {
        if {$net ni $ports && $net ni $inner && [llength [dict get $reach $net]] > 1} {
            lappend inner $net
        }
    }
    foreach net [concat $ports $inner] {
        set ys {}
        dict for {key ty} $track_y { if {[lindex $key 1] eq $net} { lappend ys $ty } }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 40}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 40}]
        if {$y1 - $y0 < [um 2.0]} { set y1 [expr {$y0 + [um 2.0]}] }
        dict set trunk_span $net [list $y0 $y1]
    }
    foreach net $inner {
        set channels [lsort -integer -unique [dict get $reach $net]]
        set first [expr {max([lindex $channels 0] - 1, 0)}]
        set last [expr {min([lindex $channels end], $count - 1)}]
        set edge 0
        for {set k $first} {$k <= $last} {incr k} { set edge [expr {max($edge, [lindex $rights $k])}] }
        lassign [dict get $trunk_span $net] y0 y1
        set x [expr {$edge + [um 3.0]}]
        set moved 1
        while {$moved} {
            set moved 0
            dict for {other ox} $trunk_x {
                lassign [dict get $trunk_span $other] oy0 oy1
                set pitch [expr {$net in $sensitive || $other in $sensitive ? [um 4.0] : [um 1.0]}]
                if {abs($ox - $x) < $pitch && $y0 < $oy1 + [um 0.3] && $oy0 < $y1 + [um 0.3]} {
                    set x [expr {$ox + $pitch}]
                    set moved 1
                }
            }
        }
        dict set trunk_x $net $x
    }

    # Tracks, each out to its trunk where it has one
    dict for {key xs} $spans {
        lassign $key channel net direction
        set ty [dict get $track_y $key]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
        if {[dict exists $trunk_x $net]} {
            set x1 [expr {[dict get $trunk_x $net] + 40}]
            via3 [dict get $trunk_x $net] $ty
        }
        rect metal3 $x0 [expr {$ty - 40}] $x1 [expr {$ty + 40}]
    }

    dict for {net x} $trunk_x {
        lassign [dict get $trunk_span $net] y0 y1
        rect metal4 [expr {$x - 40}] $y0 [expr {$x + 40}] $y1
    }

    # Port labels on the trunks, in the subcircuit's order
    set index 1
    foreach net $ports {
        set x [dict get $trunk_x $net]
        set ys {}
        dict for {key ty} $track_y { if {[lindex $key 1] eq $net} { lappend ys $ty } }
        set y [lindex $ys 0]
        box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
        label $net center metal4
        port make $index
        incr index
    }
}

set rows {}

# Interpolator
# The four capacitors are in one row, A and B of each side on opposite ends (C1 C3 C4 C2), so both
# sides share one centroid, with a shorted dummy at each end.
row_begin interpolator_n
foreach {in bottom} {HIP xint/bap LIP xint/bbp HIN xint/ban LIN xint/bbn} {
    mos nfet_01v8_lvt 4 0.15 1 [list d $in g PH2 s $bottom b VSS]
}
foreach bottom {xint/bap xint/bbp xint/ban xint/bbn} {
    mos nfet_01v8_lvt 0.5 0.15 1 [list d VCM g PH2B s $bottom b VSS]
}
foreach out {mp mn} {
    mos nfet_01v8_lvt 0.42 0.15 1 [list d VTOP g PH1 s $out b VSS]
}
row_end

row_begin interpolator_p
foreach {in bottom} {HIP xint/bap LIP xint/bbp HIN xint/ban LIN xint/bbn} {
    mos pfet_01v8_lvt 8 0.35 2 [list d $in g PH2B s $bottom b VDD]
}
foreach bottom {xint/bap xint/bbp xint/ban xint/bbn} {
    mos pfet_01v8_lvt 1 0.35 1 [list d VCM g PH2 s $bottom b VDD]
}
foreach out {mp mn} {
    mos pfet_01v8_lvt 0.84 0.35 1 [list d VTOP g PH1B s $out b VDD]
}
row_end

row_begin interpolator_c
clearance [um 1.4]
cap 4 4 VSS VSS
foreach {top bottom} {mp xint/bap mn xint/ban mn xint/bbn mp xint/bbp} {
    cap 4 4 $top $bottom
}
cap 4 4 VSS VSS
row_end

# Comparator
# The input pair is split into its three fingers a side and cross-coupled over two rows
# (A B A above B A B), with the tail, latch and reset devices beside it.
row_begin comparator_n1
mos nfet_01v8 2 0.15 2 {d xcmp/tail g xcmp/strobe s VSS b VSS}
mos nfet_01v8 2 1 1 {d xcmp/node_p g mp s xcmp/tail b VSS}
mos nfet_01v8 2 1 1 {d xcmp/node_n g mn s xcmp/tail b VSS}
mos nfet_01v8 2 1 1 {d xcmp/node_p g mp s xcmp/tail b VSS}
mos nfet_01v8 2 0.3 1 {d xcmp/latch_n g xcmp/latch_p s xcmp/node_p b VSS}
mos nfet_01v8 1 0.15 1 {d D g d_b s VSS b VSS}
row_end

row_begin comparator_n2
mos nfet_01v8 2 1 1 {d xcmp/node_n g mn s xcmp/tail b VSS}
mos nfet_01v8 2 1 1 {d xcmp/node_p g mp s xcmp/tail b VSS}
mos nfet_01v8 2 1 1 {d xcmp/node_n g mn s xcmp/tail b VSS}
mos nfet_01v8 2 0.3 1 {d xcmp/latch_p g xcmp/latch_n s xcmp/node_n b VSS}
mos nfet_01v8 1 0.15 1 {d VSS g D s VSS b VSS}
row_end

row_begin comparator_p
mos pfet_01v8 2 0.3 1 {d xcmp/latch_n g xcmp/latch_p s VDD b VDD}
mos pfet_01v8 2 0.3 1 {d xcmp/latch_p g xcmp/latch_n s VDD b VDD}
foreach node {latch_n latch_p node_p node_n} {
    mos pfet_01v8 0.5 0.5 1 [list d xcmp/$node g xcmp/strobe s VDD b VDD]
}
row_end

row_begin comparator_logic
stdcell inv_1 {A STB Y xcmp/strobe_n}
stdcell inv_4 {A xcmp/strobe_n Y xcmp/strobe}
stdcell inv_1 {A xcmp/latch_n Y xcmp/high}
stdcell inv_1 {A xcmp/latch_p Y xcmp/low}
stdcell inv_1 {A xcmp/high Y xcmp/high_n}
stdcell inv_1 {A xcmp/low Y xcmp/low_n}
stdcell nand2_1 {A DL B STB Y xcmp/late_n}
stdcell nor2_2 {A xcmp/high_n B dn Y dp}
stdcell nand2_1 {A dn B xcmp/high Y xcmp/hold_n}
stdcell a31oi_2 {A1 xcmp/low_n A2 xcmp/late_n A3 xcmp/hold_n B1 dp Y dn}
stdcell nor2_1 {A dn B d_b Y D}
stdcell nor2_1 {A dp B D Y d_b}
stdrow_end

# Sample select
# Track switches and bottom shorts below the capacitor array, top, select and reset switches above
# it next to the trims and the pair, so that the array tops and the amplifier inputs stay short.
set select_tracks {
    xsel/bhp HIP xsel/bmp1 HIP xsel/bhn HIN xsel/bmn1 HIN
    xsel/blp LIP xsel/bmp2 LIP xsel/bln LIN xsel/bmn2 LIN
}

row_begin select_track_n
foreach {bottom in} $select_tracks {
    set width [expr {[string match *m* $bottom] ? 4 : 8}]
    mos nfet_01v8_lvt $width 0.15 [expr {$width / 4}] [list d $bottom g PH2L s $in b VSS]
}
row_end

row_begin select_track_p
foreach {bottom in} $select_tracks {
    set width [expr {[string match *m* $bottom] ? 8 : 16}]
    mos pfet_01v8_lvt $width 0.35 [expr {$width / 4}] [list d $bottom g PH2LB s $in b VDD]
}
row_end

# Shorts are drawn in 4 um fingers, three and six for the M and the outer arrays.
row_begin select_short_n
foreach {p n width} {xsel/bhp xsel/bhn 24 xsel/bmp1 xsel/bmn1 12 xsel/bmp2 xsel/bmn2 12 xsel/blp xsel/bln 24} {
    mos nfet_01v8_lvt $width 0.15 [expr {$width / 4}] [list d $p g PH2LB s $n b VSS]
}
row_end

row_begin select_short_p
foreach {p n width} {xsel/bhp xsel/bhn 48 xsel/bmp1 xsel/bmn1 24 xsel/bmp2 xsel/bmn2 24 xsel/blp xsel/bln 48} {
    mos pfet_01v8_lvt $width 0.35 [expr {$width / 4}] [list d $p g PH2L s $n b VDD]
}
row_end

# The twelve halves form two rows of six inside a ring of shorted dummies. Each net's two halves
# sit point-symmetric about the array centre and the three arrays alternate along each row, so
# every array has its centroid there: C1 C5 C9 C2 C6 C10 over C12 C8 C4 C11 C7 C3.
set unit 9.85
row_begin select_ring_bottom
clearance [um 1.4]
for {set i 0} {$i < 8} {incr i} { cap $unit $unit VSS VSS }
row_end

row_begin select_caps1
clearance [um 1.4]
cap $unit $unit VSS VSS
foreach {top bottom} {
    xsel/ahp xsel/bhp xsel/amp xsel/bmp1 xsel/alp xsel/blp
    xsel/ahn xsel/bhn xsel/amn xsel/bmn1 xsel/aln xsel/bln
} {
    cap $unit $unit $top $bottom
}
cap $unit $unit VSS VSS
row_end

row_begin select_caps2
clearance [um 1.4]
cap $unit $unit VSS VSS
foreach {top bottom} {
    xsel/aln xsel/bln xsel/amn xsel/bmn2 xsel/ahn xsel/bhn
    xsel/alp xsel/blp xsel/amp xsel/bmp2 xsel/ahp xsel/bhp
} {
    cap $unit $unit $top $bottom
}
cap $unit $unit VSS VSS
row_end

row_begin select_ring_top
clearance [um 1.4]
for {set i 0} {$i < 8} {incr i} { cap $unit $unit VSS VSS }
row_end

# Each amplifier input has its reset gate next to its three select switches, the third of which
# is never on and only matches the junctions of both configurations.
row_begin select_top_n
foreach top {xsel/ahp xsel/amp xsel/alp xsel/ahn xsel/amn xsel/aln} {
    mos nfet_01v8_lvt 4 0.15 1 [list d $top g PH2E s VTOP b VSS]
}
foreach input {tophp tophn toplp topln} {
    mos nfet_01v8_lvt 1 0.15 1 [list d $input g PH2E s VTOP b VSS]
}
mos nfet_01v8 1 0.15 1 {d xsel/sel g xsel/selb s VSS b VSS}
mos nfet_01v8 1 0.15 1 {d VSS g xsel/sel s VSS b VSS}
row_end

row_begin select_top_p
foreach top {xsel/ahp xsel/amp xsel/alp xsel/ahn xsel/amn xsel/aln} {
    mos pfet_01v8_lvt 8 0.35 2 [list d $top g PH2EB s VTOP b VDD]
}
foreach {input first second never} {
    tophp xsel/ahp xsel/amp xsel/alp tophn xsel/ahn xsel/amn xsel/aln
    toplp xsel/amp xsel/alp xsel/ahp topln xsel/amn xsel/aln xsel/ahn
} {
    mos pfet_01v8_lvt 1 0.35 1 [list d $input g xsel/sel s $first b VDD]
    mos pfet_01v8_lvt 1 0.35 1 [list d $input g xsel/selb s $second b VDD]
    mos pfet_01v8_lvt 1 0.35 1 [list d $input g VDD s $never b VDD]
    mos pfet_01v8_lvt 2 0.35 1 [list d $input g PH2EB s VTOP b VDD]
}
row_end

# DP sets and DN clears the selection
row_begin select_logic
stdcell nor2_1 {A dn B xsel/selb Y xsel/sel}
stdcell nor2_1 {A dp B xsel/sel Y xsel/selb}
stdrow_end

# Offset trims
# One section for each amplifier; the binary units of both sides alternate in one row.
proc offset_trim {prefix topp topn bits} {
    set p $prefix
    row_begin ${p}_logic
    foreach k {0 1 2 3 4} {
        stdcell inv_1 [list A [lindex $bits $k] Y $p/b${k}b]
    }
    stdcell nor2_1 [list A PH1B B [lindex $bits 4] Y $p/pos]
    stdcell inv_1 [list A $p/pos Y $p/posb]
    stdcell nor2_1 [list A PH1B B $p/b4b Y $p/neg]
    stdcell inv_1 [list A $p/neg Y $p/negb]
    stdrow_end

    row_begin ${p}_levels
    foreach {node gate level size} {
        phalf1 pos VCM 2 phalf1 posb VTH 2 nhalf1 pos VTH 2 nhalf1 posb VCM 2
        pfull1 pos VTL 4 pfull1 posb VTH 4 nfull1 pos VTH 4 nfull1 posb VTL 4
        phalf0 neg VTH 2 phalf0 negb VCM 2 nhalf0 neg VCM 2 nhalf0 negb VTH 2
        pfull0 neg VTH 4 pfull0 negb VTL 4 nfull0 neg VTL 4 nfull0 negb VTH 4
    } {
        mos pfet_01v8_lvt $size 0.35 1 [list d $p/$node g $p/$gate s $level b VDD]
    }
    row_end

    row_begin ${p}_bits
    foreach k {0 1 2 3} {
        set inner [expr {$k == 0 ? "half" : "full"}]
        set bit [lindex $bits $k]
        foreach side {p n} {
            mos pfet_01v8_lvt 2 0.35 1 [list d $p/b$side$k g $p/b${k}b s $p/$side${inner}1 b VDD]
            mos pfet_01v8_lvt 2 0.35 1 [list d $p/b$side$k g $bit s $p/$side${inner}0 b VDD]
        }
    }
    row_end

    row_begin ${p}_caps
    clearance [um 1.4]
    cap 1.22 1.22 VSS VSS
    foreach {top bottom} [list $topp $p/bp0 $topn $p/bn0 $topp $p/phalf0 $topn $p/nhalf0 \
        $topp $p/bp1 $topn $p/bn1 $topp $p/bp2 $topn $p/bn2 $topp $p/bp3 $topn $p/bn3 \
        $topp $p/bp3 $topn $p/bn3 $topp $p/bp3 $topn $p/bn3 $topp $p/bp3 $topn $p/bn3 \
        $topp $p/bp2 $topn $p/bn2] {
        cap 1.22 1.22 $top $bottom
    }
    cap 1.22 1.22 VSS VSS
    row_end
}

offset_trim xtrim_h tophp tophn {TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 TRIM_OSH4}
offset_trim xtrim_l toplp topln {TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3 TRIM_OSL4}

# Residue pair
# The input devices are split into their fingers and interdigitated as A B C D D C B A twice
# (A, B the H amplifier's inputs, C, D the L amplifier's) between shorted dummies. Cascodes, tails,
# loads and trim sections follow the order H L L H, so both amplifiers share one centroid.
row_begin pair_tail
foreach side {hp lp ln hn} {
    mos nfet_01v8 88 2 11 [list d xpair/t$side g VBN s VSS b VSS]
}
row_end

row_begin pair_cascode
foreach side {hp lp ln hn} {
    mos nfet_01v8 44 0.5 11 [list d xpair/s$side g VBC s xpair/t$side b VSS]
}
row_end

row_begin pair_input
set inputs {a {HP tophp xpair/shp} b {HN tophn xpair/shn} c {LP toplp xpair/slp} d {LN topln xpair/sln}}
mos nfet_01v8 6 0.5 1 {d VSS g VSS s VSS b VSS}
foreach finger {a b c d d c b a a b c d d c b a} {
    lassign [dict get $inputs $finger] out in source
    mos nfet_01v8 6 0.5 1 [list d $out g $in s $source b VSS]
}
mos nfet_01v8 6 0.5 1 {d VSS g VSS s VSS b VSS}
row_end

row_begin pair_reset
mos nfet_01v8_lvt 4 0.15 1 {d HP g PH2 s HN b VSS}
mos nfet_01v8_lvt 4 0.15 1 {d LP g PH2 s LN b VSS}
mos pfet_01v8_lvt 8 0.35 2 {d HP g PH2B s HN b VDD}
mos pfet_01v8_lvt 8 0.35 2 {d LP g PH2B s LN b VDD}
row_end

row_begin pair_loads
res res_high_po_1p41 1.41 13.65 1 xpair/shn xpair/shp
res res_high_po_1p41 1.41 13.65 1 xpair/sln xpair/slp
foreach {out inner} {HP xpair/hpt LP xpair/lpt LN xpair/lnt HN xpair/hnt} {
    res res_high_po_2p85 2.85 24.03 1 $out $inner
}
foreach inner {xpair/hpt xpair/lpt xpair/lnt xpair/hnt} {
    res res_high_po_2p85 2.85 39.11 1 $inner VDD
}
row_end

# Trim branches in columns of equal segments, 40 um long
row_begin pair_branches
foreach {k length segments} {4 70.25 2 3 141.41 4 2 283.73 7 1 568.14 14 0 1136.5 28} {
    foreach side {hp lp ln hn} {
        res res_high_po_0p35 0.35 $length $segments xpair/${side}t xpair/${side}s$k
    }
}
row_end

row_begin pair_switches
foreach {k width} {4 6.72 3 3.36 2 1.68 1 0.84 0 0.42} {
    foreach side {hp lp ln hn} {
        if {$side in {hp hn}} {
            set gate xpair/g${k}b
        } else {
            set gate [expr {$k == 4 ? "VSS" : "VDD"}]
        }
        mos pfet_01v8 $width 0.15 1 [list d xpair/${side}s$k g $gate s VDD b VDD]
    }
}
row_end

row_begin pair_logic
foreach k {0 1 2 3 4} {
    stdcell inv_1 [list A TRIM_G$k Y xpair/g${k}b]
}
stdrow_end

# Top cell
assemble stage_trim {
    HIP HIN LIP LIN VCM VTOP VBN VBC VTL VTH
    PH1 PH1B PH2 PH2B PH2E PH2EB PH2L PH2LB STB DL
    TRIM_OSH0 TRIM_OSH1 TRIM_OSH2 TRIM_OSH3 TRIM_OSH4 TRIM_OSL0 TRIM_OSL1 TRIM_OSL2 TRIM_OSL3 TRIM_OSL4
    TRIM_G0 TRIM_G1 TRIM_G2 TRIM_G3 TRIM_G4
    HP HN LP LN D VDD VSS
} {
    mp mn tophp tophn toplp topln
    xsel/ahp xsel/ahn xsel/amp xsel/amn xsel/alp xsel/aln
}

# Checks and output
load stage_trim
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "layout: %.2f um x %.2f um" [expr {($x1 - $x0) / 200.0}] [expr {($y1 - $y0) / 200.0}]]
drc on
drc check
drc catchup
puts "layout: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] {
    set first [lindex $boxes 0]
    puts [format "layout: %d x %s, first at (%.2f, %.2f) um" [llength $boxes] $why \
        [expr {[lindex $first 0] / 200.0}] [expr {[lindex $first 1] / 200.0}]]
}
gds write [file join $layout_dir stage_trim.gds]
puts "layout: wrote [file join $layout_dir stage_trim.gds]"
quit -noprompt
