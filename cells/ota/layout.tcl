#------------------------------------------------------------------------------
# layout.tcl    OTA layout, mirrored about x = 0
#------------------------------------------------------------------------------
# Build from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/ota/layout.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells
source [file join $root cells ota sizes.tcl]

namespace eval ota {
    # drain, gate and source of each transistor
    variable terminals {
        XB1   {ibias  ibias  vss}
        XB2   {vbp    ibias  vss}
        XB3   {vbp    vbp    vdd}
        XB4   {vbpc   ibias  vss}
        XB5   {vbpc   vbpc   vdd}
        XB6   {vbnc   vbp    vdd}
        XB7   {vbnc   vbnc   vss}
        XB8   {vbn    vbn    vss}
        XB9   {vbn    vbp    vdd}
        XT    {tail   vbp    vdd}
        XIP   {fp     inp    tail}
        XIN   {fn     inn    tail}
        XKP   {fp     vbn    vss}
        XKN   {fn     vbn    vss}
        XNCP  {o1p    vbnc   fp}
        XNCN  {o1n    vbnc   fn}
        XPCP  {o1p    vbpc   pp}
        XPCN  {o1n    vbpc   pn}
        XPSP  {pp     vcm1   vdd}
        XPSN  {pn     vcm1   vdd}
        XSP   {cma    o1p    vdd}
        XSN   {cma    o1n    vdd}
        XMA   {cma    cma    vss}
        XMB   {vcm1   cma    vss}
        XMP   {vcm1   vcm1   vdd}
        X2P   {outp   o1p    vdd}
        X2N   {outn   o1n    vdd}
        X3P   {outp   ctrl   vss}
        X3N   {outn   ctrl   vss}
    }

    # nets of the p half (left) and their n mirrors (right)
    variable mirror {fp fn o1p o1n pp pn outp outn zp zn}

    # buses fed by every drain column carry the second-stage current
    variable power_bus 2.0

    # spacing (um)
    variable gap          0.4
    variable track_clear  0.3
    variable track_gap    0.3
    variable m3_space     0.21
    variable m2_space     0.24
    variable ring_margin  0.6
    variable rail_wide    2.0

    variable rows {}
    variable pins {}
    variable m3 {}
    variable m2 {}
    variable trunks {}
    variable tracks {}
    variable inner 0
}

#------------------------------------------------------------------------------
# Sizes
#------------------------------------------------------------------------------

proc ota::size {inst key} {
    variable sizes
    if {![dict exists $sizes $inst $key]} {
        error "ota layout: no $key for $inst in sizes.tcl"
    }
    return [dict get $sizes $inst $key]
}

# fingers of part `index` when inst is cut into `count` units
proc ota::part_fingers {inst count index} {
    set nf [size $inst nf]
    if {$nf < $count} {
        error "ota layout: $inst has $nf fingers, fewer than $count units"
    }
    set base [expr {$nf / $count}]
    set extra [expr {$nf % $count}]
    return [expr {$base + ($index < $extra ? 1 : 0)}]
}

# units per device of the input pair: ABAB BABA, ABBA, or AB
proc ota::pair_units {} {
    set nf [size XIP nf]
    if {$nf % 4 == 0} {return 4}
    if {$nf % 2 == 0} {return 2}
    return 1
}

proc ota::mos_type {inst} {
    return [string index [size $inst type] 0]
}

proc ota::finger_width {inst} {
    return [rivetcells::snap [expr {double([size $inst w]) / [size $inst nf]}]]
}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

# One dict per row, bottom to top.  left and right list the slots from the
# axis outwards: INST, INST:k/n (part k of n), or -INST (a dummy sized as
# INST).  A dummy like the outermost unit ends every side.  dirs gives the
# channel each terminal drops to (INST.T overrides T); drains lists the
# devices tapped at every drain column.
proc ota::floorplan {} {
    set n [pair_units]
    set left {}
    set right {}
    for {set k 0} {$k < $n} {incr k} {
        set side [expr {$k < $n / 2 || $n == 1 ? "left" : "right"}]
        if {$n == 1} {
            lappend left XIP:0/1
            lappend right XIN:0/1
            break
        }
        # ABAB BABA from the axis outwards: B A B A on both sides
        lappend $side XIN:$k/$n XIP:$k/$n
    }
    lappend left -XIP XT:0/2
    lappend right -XIN XT:1/2

    return [list \
        [dict create name load band outer type n left X3P right X3N \
            srail $ota::rail_wide strap 1 dirs {G up D up} drains {X3P X3N}] \
        [dict create name drive band drive type p left X2P right X2N \
            srail $ota::rail_wide strap 1 dirs {G up D down} drains {X2P X2N}] \
        [dict create name caps band caps] \
        [dict create name source band cascode type p left XPSP right XPSN \
            dirs {G up D up}] \
        [dict create name pcascode band cascode type p \
            left {XPCP XSP} right {XPCN XSN} dirs {G up D up S down}] \
        [dict create name ncascode band sink type n \
            left {XNCP XMA XB2 XB1 XB8} right {XNCN XMB XB4 XB7} \
            dirs {G up D up S up XNCP.D down XNCN.D down}] \
        [dict create name sink1 band sink type n left XKP:0/2 right XKN:0/2 \
            dirs {G up D down}] \
        [dict create name sink2 band sink type n left XKP:1/2 right XKN:1/2 \
            dirs {G up D up}] \
        [dict create name input band input type p left $left right $right \
            dirs {G up D down S up XT.D up}] \
        [dict create name bias band input type p flip 1 avoid {XIP XIN} \
            left {XB9 XB5 XMP:0/2} right {XB6 XB3 XMP:1/2} dirs {G down D down}] \
    ]
}

# band of each row: ring kind
proc ota::band_kind {band} {
    switch $band {
        outer {return nmos}
        caps  {return caps}
        sink  {return psub}
        default {return nwell}
    }
}

#------------------------------------------------------------------------------
# Units
#------------------------------------------------------------------------------

proc ota::parse_slot {slot} {
    if {[string index $slot 0] eq "-"} {
        return [list [string range $slot 1 end] 1 1 0]
    }
    if {[regexp {^(\w+):(\d+)/(\d+)$} $slot -> inst index count]} {
        return [list $inst 0 $count $index]
    }
    return [list $slot 0 1 0]
}

# a unit record: device cell, nets and local geometry
proc ota::make_unit {slot srail} {
    variable terminals
    lassign [parse_slot $slot] inst dummy count index
    set type [mos_type $inst]
    set w [finger_width $inst]
    set l [size $inst l]
    if {$dummy} {
        set dev [rivetcells::mos $type -w $w -l $l -nf 1 -dummy 1 -srail $srail]
        set bulk [expr {$type eq "p" ? "vdd" : "vss"}]
        set nets [dict create S $bulk]
        set rail [lindex [dict get $dev terms B] 0]
    } else {
        set nf [part_fingers $inst $count $index]
        set dev [rivetcells::mos $type -w $w -l $l -nf $nf -srail $srail]
        lassign [dict get $terminals $inst] d g s
        set nets [dict create D $d G $g S $s]
        set rail [lindex [dict get $dev terms S] 0]
    }
    return [dict create inst $inst dummy $dummy dev $dev nets $nets \
        rail [lrange $rail 1 4] hx [rivetcells::abut_hx $dev]]
}

# x placement of one row, outwards from the axis
proc ota::place_row_x {spec} {
    variable gap
    set srail [expr {[dict exists $spec srail] ? [dict get $spec srail] : 0.26}]
    set placed {}
    foreach side {left right} sign {-1 1} {
        set slots [dict get $spec $side]
        set last [lindex $slots end]
        lassign [parse_slot $last] inst
        if {[string index $last 0] ne "-"} {lappend slots -$inst}
        set cursor [expr {$gap / 2.0}]
        if {[dict exists $spec start]} {set cursor [dict get $spec start]}
        set width ""
        foreach slot $slots {
            set u [make_unit $slot $srail]
            set hx [dict get $u hx]
            # a gate pad of the lower unit must clear the drain rail of a
            # taller neighbour
            if {$width ne "" && $width != [dict get $u dev w]} {
                set cursor [expr {$cursor + $gap}]
            }
            set width [dict get $u dev w]
            dict set u x [rivetcells::snap [expr {$sign * ($cursor + $hx)}]]
            set cursor [expr {$cursor + 2 * $hx + $gap}]
            lappend placed $u
        }
    }
    return [lsort -command ota::by_x $placed]
}

proc ota::by_x {a b} {
    return [expr {[dict get $a x] < [dict get $b x] ? -1 : 1}]
}

# vertical offsets inside a row: rails aligned at the row's outer edge
proc ota::place_row_y {units flip} {
    set height 0
    foreach u $units {
        lassign [dict get $u dev bbox] bx0 by0 bx1 by1
        set ry0 [lindex [dict get $u rail] 1]
        set height [expr {max($height, $by1 - $ry0)}]
    }
    set out {}
    foreach u $units {
        set ry0 [lindex [dict get $u rail] 1]
        if {$flip} {
            dict set u oy [rivetcells::snap [expr {$height + $ry0}]]
        } else {
            dict set u oy [rivetcells::snap [expr {-$ry0}]]
        }
        dict set u flip $flip
        lappend out $u
    }
    return [list $out [rivetcells::snap $height]]
}

# largest |x| reached by the units of some devices in placed rows
proc ota::extent_of {rows insts} {
    set reach 0
    foreach spec $rows {
        if {![dict exists $spec units]} continue
        foreach u [dict get $spec units] {
            if {[dict get $u inst] ni $insts} continue
            set reach [expr {max($reach, abs([dict get $u x]) + [dict get $u hx])}]
        }
    }
    return $reach
}

# local y of a unit to row y
proc ota::unit_y {u y} {
    if {[dict get $u flip]} {
        return [rivetcells::snap [expr {[dict get $u oy] - $y}]]
    }
    return [rivetcells::snap [expr {[dict get $u oy] + $y}]]
}

proc ota::unit_rect {u rect} {
    lassign $rect x0 y0 x1 y1
    set x [dict get $u x]
    return [rivetcells::r [expr {$x + $x0}] [unit_y $u $y0] [expr {$x + $x1}] [unit_y $u $y1]]
}

proc ota::term_rect {u term} {
    return [unit_rect $u [lrange [lindex [dict get $u dev terms $term] 0] 1 4]]
}

proc ota::columns {u parity} {
    set out {}
    set k 0
    foreach c [dict get $u dev cols] {
        if {$k % 2 == $parity} {
            lappend out [rivetcells::snap [expr {[dict get $u x] + $c}]]
        }
        incr k
    }
    return $out
}

# candidates ordered by distance from a centre, the inner one first
proc ota::order_near {xs centre} {
    set keyed {}
    foreach x $xs {
        lappend keyed [list [format %.4f [expr {abs($x - $centre)}]] \
                            [format %.4f [expr {abs($x)}]] $x]
    }
    set keyed [lsort -real -index 1 $keyed]
    set keyed [lsort -real -index 0 $keyed]
    set out {}
    foreach k $keyed {lappend out [lindex $k 2]}
    return $out
}

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------

proc ota::direction {spec inst term} {
    set dirs [dict get $spec dirs]
    if {[dict exists $dirs $inst.$term]} {return [dict get $dirs $inst.$term]}
    return [dict get $dirs $term]
}

proc ota::add_pin {net row kind cands y layer dir {owner ""}} {
    variable pins
    set chan [expr {$dir eq "up" ? $row + 1 : $row}]
    lappend pins [dict create net $net row $row kind $kind cands $cands \
        y $y layer $layer dir $dir chan $chan owner $owner]
}

# pins of one placed row: gates, drains and the source runs
proc ota::row_pins {index} {
    variable rows
    set spec [lindex $rows $index]
    set units [dict get $spec units]
    set drains [expr {[dict exists $spec drains] ? [dict get $spec drains] : {}}]
    set supply [expr {[dict get $spec type] eq "p" ? "vdd" : "vss"}]

    foreach u $units {
        if {[dict get $u dummy]} continue
        set inst [dict get $u inst]
        set x [dict get $u x]
        lassign [term_rect $u G] gx0 gy0 gx1 gy1
        add_pin [dict get $u nets G] $index G \
            [order_near [columns $u 0] $x] [expr {($gy0 + $gy1) / 2.0}] m1 \
            [direction $spec $inst G] $inst
        lassign [term_rect $u D] dx0 dy0 dx1 dy1
        set yd [expr {($dy0 + $dy1) / 2.0}]
        set dir [direction $spec $inst D]
        if {$inst in $drains} {
            foreach c [columns $u 1] {
                add_pin [dict get $u nets D] $index Dall [list $c] $yd m2 $dir $inst
            }
        } else {
            add_pin [dict get $u nets D] $index D \
                [order_near [columns $u 1] $x] $yd m2 $dir $inst
        }
    }

    # one drop for each run of rails on a net other than the supply
    foreach run [dict get $spec runs] {
        lassign $run net members
        if {$net eq $supply} continue
        set cands {}
        set xs {}
        foreach i $members {
            set u [lindex $units $i]
            lappend cands {*}[columns $u 0]
            lappend xs [dict get $u x]
            set inst [dict get $u inst]
        }
        set centre [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        lassign [dict get $spec railrect] - ry0 - ry1
        add_pin $net $index S [order_near $cands $centre] \
            [expr {($ry0 + $ry1) / 2.0}] m1 [direction $spec $inst S] $inst
    }
}

# runs of neighbouring units whose rails share a net
proc ota::rail_runs {units} {
    set runs {}
    set net ""
    set members {}
    set i 0
    foreach u $units {
        set s [dict get $u nets S]
        if {$s ne $net && $members ne ""} {
            lappend runs [list $net $members]
            set members {}
        }
        set net $s
        lappend members $i
        incr i
    }
    lappend runs [list $net $members]
    return $runs
}

#------------------------------------------------------------------------------
# Metal3 and Metal2 occupancy
#------------------------------------------------------------------------------

# Metal3 is booked by region (row 2i+1, channel 2i) before any y is known,
# which is conservative but lets drops, trunks and tracks be planned first.
# A drop is tagged with its channel and direction: on a wide bus, drops of
# one net from opposite sides land on opposite edges and never meet.
proc ota::m3_free {net x hw lo hi {tag ""}} {
    variable m3
    variable m3_space
    foreach item $m3 {
        lassign $item inet ix ihw ilo ihi itag
        if {$ihi < $lo || $ilo > $hi} continue
        if {$inet eq $net && abs($ix - $x) < 1e-6} continue
        if {$inet eq $net && $tag ne "" && $itag ne "" && [bus_width $net [lindex $tag 0]] >= 1.0} {
            lassign $tag c dir
            lassign $itag ic idir
            if {$c == $ic && $dir ne $idir} continue
        }
        set space [expr {($hw > 0.195 || $ihw > 0.195) ? 0.25 : $m3_space}]
        if {abs($ix - $x) < $hw + $ihw + $space - 1e-6} {return 0}
    }
    return 1
}

proc ota::m3_book {net x hw lo hi {tag ""}} {
    variable m3
    lappend m3 [list $net $x $hw $lo $hi $tag]
}

# Metal2 of via pads and drain rails, per row in row coordinates
proc ota::m2_free {row net rect} {
    variable m2
    variable m2_space
    lassign $rect x0 y0 x1 y1
    foreach item $m2 {
        lassign $item irow inet ir
        if {$irow != $row} continue
        lassign $ir ix0 iy0 ix1 iy1
        set dx [expr {max($ix0 - $x1, $x0 - $ix1)}]
        set dy [expr {max($iy0 - $y1, $y0 - $iy1)}]
        if {$inet eq $net && $dx <= 0 && $dy <= 0} continue
        if {$dx < $m2_space - 1e-6 && $dy < $m2_space - 1e-6} {return 0}
    }
    return 1
}

proc ota::m2_book {row net rect} {
    variable m2
    lappend m2 [list $row $net $rect]
}

# middle pad of a Metal1 to Metal3 via stack
proc ota::stack_pad {x y} {
    return [rivetcells::via_pad $x $y h 0 0.15]
}

#------------------------------------------------------------------------------
# Drops and trunks
#------------------------------------------------------------------------------

# fixed pins first, then the pins with the fewest columns to choose from
proc ota::choose_drops {} {
    variable pins
    set rank {fixed 0 Dall 1 D 2 G 3 S 4}
    set order {}
    set i 0
    foreach p $pins {
        set first [expr {[dict get $p kind] in {fixed Dall} ? 0 : 1}]
        lappend order [list $i $first [llength [dict get $p cands]] [dict get $rank [dict get $p kind]]]
        incr i
    }
    set order [lsort -integer -index 3 $order]
    set order [lsort -integer -index 2 $order]
    set order [lsort -integer -index 1 $order]
    foreach item $order {
        set i [lindex $item 0]
        set p [lindex $pins $i]
        dict set p x [choose_drop $p]
        lset pins $i $p
    }
}

proc ota::drop_regions {p} {
    set row [dict get $p row]
    if {[dict get $p dir] eq "up"} {
        return [list [expr {2 * $row + 1}] [expr {2 * $row + 2}]]
    }
    return [list [expr {2 * $row}] [expr {2 * $row + 1}]]
}

proc ota::choose_drop {p} {
    set net [dict get $p net]
    set row [dict get $p row]
    lassign [drop_regions $p] lo hi
    set tag [list [dict get $p chan] [dict get $p dir]]
    foreach x [dict get $p cands] {
        if {![m3_free $net $x 0.1 $lo $hi $tag]} continue
        if {[dict get $p layer] eq "m1"} {
            set pad [stack_pad $x [dict get $p y]]
            if {![m2_free $row $net $pad]} continue
            m2_book $row $net $pad
        }
        m3_book $net $x 0.1 $lo $hi $tag
        return $x
    }
    error "ota layout: no free drop for [dict get $p kind] of [dict get $p owner] (net $net, row $row, columns [dict get $p cands])"
}

# x range open to a net's trunk
proc ota::trunk_range {net} {
    variable mirror
    variable inner
    set edge [expr {$inner - 0.6}]
    set i [lsearch $mirror $net]
    if {$i < 0} {return [list [expr {-$edge}] $edge]}
    if {$i % 2 == 0} {return [list [expr {-$edge}] -0.3]}
    return [list 0.3 $edge]
}

proc ota::free_x {net lo hi xmin xmax pref {hw 0.1}} {
    variable m3
    variable m3_space
    # a same-net drop already on the way
    set same {}
    foreach item $m3 {
        lassign $item inet ix ihw ilo ihi
        if {$inet ne $net || $ihi < $lo || $ilo > $hi} continue
        if {$ix < $xmin || $ix > $xmax} continue
        lappend same $ix
    }
    foreach x [order_near [lsort -unique -real $same] $pref] {
        if {[m3_free $net $x $hw $lo $hi]} {return $x}
    }
    # else the free point nearest the preferred one
    set cands [list [rivetcells::snap $pref]]
    foreach item $m3 {
        lassign $item inet ix ihw ilo ihi
        if {$ihi < $lo || $ilo > $hi} continue
        set space [expr {($hw > 0.195 || $ihw > 0.195) ? 0.25 : $m3_space}]
        set d [expr {$hw + $ihw + $space + 0.005}]
        lappend cands [format %.3f [expr {ceil(($ix + $d) / 0.005) * 0.005}]]
        lappend cands [format %.3f [expr {floor(($ix - $d) / 0.005) * 0.005}]]
    }
    foreach x [order_near $cands $pref] {
        if {$x < $xmin || $x > $xmax} continue
        if {[m3_free $net $x $hw $lo $hi]} {return $x}
    }
    error "ota layout: no Metal3 track for $net between regions $lo and $hi"
}

# a vertical Metal3 trunk for every net that has buses in several channels
proc ota::route_trunks {} {
    variable pins
    variable trunks
    variable mirror
    set span [dict create]
    set xs [dict create]
    foreach p $pins {
        set net [dict get $p net]
        set c [dict get $p chan]
        if {![dict exists $span $net]} {
            dict set span $net [list $c $c]
        }
        lassign [dict get $span $net] c0 c1
        dict set span $net [list [expr {min($c0, $c)}] [expr {max($c1, $c)}]]
        dict lappend xs $net [dict get $p x]
    }
    set order {}
    set nets {}
    dict for {net s} $span {
        lassign $s c0 c1
        if {$c1 > $c0} {lappend order [list $net [expr {$c1 - $c0}]]}
    }
    foreach item [lsort -integer -decreasing -index 1 $order] {
        set net [lindex $item 0]
        set i [lsearch $mirror $net]
        if {$i >= 0 && $i % 2 == 1} continue
        lappend nets $net
        if {$i >= 0} {lappend nets [lindex $mirror [expr {$i + 1}]]}
    }
    foreach net $nets {
        lassign [dict get $span $net] c0 c1
        set lo [expr {2 * $c0}]
        set hi [expr {2 * $c1}]
        lassign [trunk_range $net] xmin xmax
        set i [lsearch $mirror $net]
        set x ""
        if {$i >= 0 && $i % 2 == 1} {
            set twin [dict get $trunks [lindex $mirror [expr {$i - 1}]] x]
            set x [expr {-$twin}]
            if {![m3_free $net $x 0.1 $lo $hi]} {set x ""}
        }
        if {$x eq ""} {
            set sum 0.0
            foreach v [dict get $xs $net] {set sum [expr {$sum + $v}]}
            set pref [expr {$sum / [llength [dict get $xs $net]]}]
            set x [free_x $net $lo $hi $xmin $xmax $pref]
        }
        m3_book $net $x 0.1 $lo $hi
        dict set trunks $net [dict create x $x c0 $c0 c1 $c1]
    }
}

#------------------------------------------------------------------------------
# Channel tracks
#------------------------------------------------------------------------------

proc ota::bus_width {net chan} {
    variable pins
    variable power_bus
    foreach p $pins {
        if {[dict get $p kind] eq "Dall" && [dict get $p chan] == $chan && [dict get $p net] eq $net} {
            return $power_bus
        }
    }
    return 0.2
}

# x extent of every bus, packed onto tracks by the left-edge rule
proc ota::pack_tracks {} {
    variable pins
    variable trunks
    variable tracks
    variable track_gap
    set extent [dict create]
    foreach p $pins {
        set key [list [dict get $p chan] [dict get $p net]]
        dict lappend extent $key [dict get $p x]
    }
    set byc [dict create]
    dict for {key xs} $extent {
        lassign $key c net
        if {[dict exists $trunks $net]} {lappend xs [dict get $trunks $net x]}
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - 0.145}]
        set x1 [expr {[lindex $xs end] + 0.145}]
        # Metal2 area rule: 0.8 um of a 0.2 um bus
        if {$x1 - $x0 < 0.8} {
            set mid [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$mid - 0.4}]
            set x1 [expr {$mid + 0.4}]
        }
        dict lappend byc $c [list $net [rivetcells::snap $x0] [rivetcells::snap $x1] [bus_width $net $c]]
    }
    set tracks [dict create]
    dict for {c items} $byc {
        set lanes {}
        foreach item [lsort -real -index 1 $items] {
            lassign $item net x0 x1 w
            set placed 0
            set k 0
            foreach lane $lanes {
                lassign $lane lw lend members
                if {$lw == $w && $x0 - $lend >= $track_gap} {
                    lset lanes $k [list $lw $x1 [concat $members [list $item]]]
                    set placed 1
                    break
                }
                incr k
            }
            if {!$placed} {lappend lanes [list $w $x1 [list $item]]}
        }
        dict set tracks $c $lanes
    }
}

proc ota::tracks_height {c} {
    variable tracks
    variable track_clear
    variable track_gap
    if {![dict exists $tracks $c]} {return 0}
    set h [expr {2 * $track_clear - $track_gap}]
    foreach lane [dict get $tracks $c] {
        set h [expr {$h + [lindex $lane 0] + $track_gap}]
    }
    return $h
}

# room that the rings need between the rows next to a channel
proc ota::ring_need {below above} {
    variable ring_margin
    set reach [dict create nwell [expr {$ring_margin + 0.3 + 0.24}] \
                           psub  [expr {$ring_margin + 0.3}] \
                           nmos  0.4 caps 0.5]
    set need [expr {[dict get $reach $below] + [dict get $reach $above]}]
    if {"nwell" in [list $below $above] && "psub" in [list $below $above]} {
        set need [expr {$need + 0.5}]
    }
    return $need
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

proc ota::place_unit {u y} {
    set x [dict get $u x]
    set yo [rivetcells::snap [expr {$y + [dict get $u oy]}]]
    box values 0um 0um 0um 0um
    if {[dict get $u flip]} {
        getcell [dict get $u dev cell] v child 0 0 parent ${x}um ${yo}um
    } else {
        getcell [dict get $u dev cell] child 0 0 parent ${x}um ${yo}um
    }
    select clear
}

# via arrays between two metals over a rectangle (Magic fills in the cuts)
proc ota::via_array {cut rect {inset 0.06}} {
    lassign $rect x0 y0 x1 y1
    rivetcells::paint $cut [rivetcells::r [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
                                           [expr {$x1 - $inset}] [expr {$y1 - $inset}]]
}

proc ota::draw {} {
    variable rows
    variable units
    variable pins
    variable trunks
    variable tracks
    variable inner
    variable ring_margin
    variable track_clear
    variable track_gap

    # rows along x
    set rows {}
    set widest 0
    foreach spec [floorplan] {
        if {[dict get $spec name] eq "caps"} {
            lappend rows $spec
            continue
        }
        set flip [expr {[dict exists $spec flip] && [dict get $spec flip]}]
        if {[dict exists $spec avoid]} {
            dict set spec start [expr {[extent_of $rows [dict get $spec avoid]] + $ota::gap}]
        }
        lassign [place_row_y [place_row_x $spec] $flip] placed height
        dict set spec units $placed
        dict set spec height $height
        dict set spec runs [rail_runs $placed]
        set u [lindex $placed 0]
        dict set spec railrect [unit_rect $u [dict get $u rail]]
        set x0 [expr {[dict get $u x] - [dict get $u hx]}]
        set u [lindex $placed end]
        set x1 [expr {[dict get $u x] + [dict get $u hx]}]
        dict set spec span [list $x0 $x1]
        if {[dict get $spec band] ne "outer"} {
            set widest [expr {max($widest, -$x0, $x1)}]
        }
        lappend rows $spec
    }
    set inner [rivetcells::snap [expr {$widest + 0.1}]]

    # Miller branches
    set cap [rivetcells::mimcap -w [size XCCP w] -l [size XCCP l]]
    set res [rivetcells::rppd -w [size XRZP w] -l [size XRZP l]]
    set caps_index 0
    foreach spec $rows {
        if {[dict get $spec name] eq "caps"} break
        incr caps_index
    }
    set caps [caps_plan $cap $res]
    set spec [lindex $rows $caps_index]
    lset rows $caps_index [dict merge $spec $caps]

    # drain rails are Metal2 obstacles for the via pads
    set index 0
    foreach spec $rows {
        if {[dict exists $spec units]} {
            foreach u [dict get $spec units] {
                if {[dict get $u dummy]} continue
                m2_book $index [dict get $u nets D] [term_rect $u D]
            }
            row_pins $index
        }
        incr index
    }
    caps_pins $caps_index

    # routing plan
    choose_drops
    route_trunks
    pack_tracks

    # rows along y
    set y 0.0
    set ys {}
    set chan_y {}
    set count [llength $rows]
    for {set i 0} {$i <= $count} {incr i} {
        set below [expr {$i > 0 ? [band_kind [dict get [lindex $rows [expr {$i - 1}]] band]] : ""}]
        set above [expr {$i < $count ? [band_kind [dict get [lindex $rows $i] band]] : ""}]
        set bandb [expr {$i > 0 ? [dict get [lindex $rows [expr {$i - 1}]] band] : ""}]
        set banda [expr {$i < $count ? [dict get [lindex $rows $i] band] : ""}]
        set h [tracks_height $i]
        if {$below ne "" && $above ne "" && $bandb ne $banda} {
            set h [expr {max($h, [ring_need $below $above])}]
        } elseif {$below eq "nwell" || $above eq "nwell"} {
            set h [expr {max($h, $ring_margin + 0.54)}]
        }
        set h [expr {max($h, 0.8)}]
        lappend chan_y [list $y [expr {$y + $h}]]
        set y [expr {$y + $h}]
        if {$i < $count} {
            lappend ys [rivetcells::snap $y]
            set y [expr {$y + [dict get [lindex $rows $i] height]}]
        }
    }

    # devices
    set index 0
    foreach spec $rows {
        set y0 [lindex $ys $index]
        if {[dict exists $spec units]} {
            foreach u [dict get $spec units] {place_unit $u $y0}
        } else {
            caps_draw $spec $y0
        }
        incr index
    }

    # track y per channel and net
    set track_y [dict create]
    set bus [dict create]
    dict for {c lanes} $tracks {
        set y [expr {[lindex $chan_y $c 0] + $track_clear}]
        foreach lane $lanes {
            lassign $lane w - members
            set yc [rivetcells::snap [expr {$y + $w / 2.0}]]
            foreach item $members {
                lassign $item net x0 x1
                dict set track_y $c $net $yc
                set rect [rivetcells::paint m2 [rivetcells::r $x0 [expr {$yc - $w / 2.0}] $x1 [expr {$yc + $w / 2.0}]]]
                dict set bus $c $net [lrange $rect 1 4]
            }
            set y [expr {$y + $w + $track_gap}]
        }
    }

    # drops
    foreach p $pins {
        set row [dict get $p row]
        set x [dict get $p x]
        set yp [rivetcells::snap [expr {[lindex $ys $row] + [dict get $p y]}]]
        set net [dict get $p net]
        set yt [dict get $track_y [dict get $p chan] $net]
        set w [bus_width $net [dict get $p chan]]
        if {$w >= 1.0} {
            set edge [expr {$w / 2.0 - 0.15}]
            set yt [rivetcells::snap [expr {[dict get $p dir] eq "up" ? $yt - $edge : $yt + $edge}]]
        }
        set layer [dict get $p layer]
        if {$layer ne "m3"} {rivetcells::via $x $yp $layer m3 h v h}
        rivetcells::wire m3 $x $yp $x $yt
        rivetcells::via $x $yt m2 m3 h v h
    }

    # trunks
    dict for {net t} $trunks {
        set x [dict get $t x]
        set ya [dict get $track_y [dict get $t c0] $net]
        set yb [dict get $track_y [dict get $t c1] $net]
        rivetcells::wire m3 $x $ya $x $yb
        for {set c [dict get $t c0]} {$c <= [dict get $t c1]} {incr c} {
            if {[dict exists $track_y $c $net]} {
                rivetcells::via $x [dict get $track_y $c $net] m2 m3 h v h
            }
        }
    }

    # rails, rings and supplies
    set rings [draw_rails_and_rings $ys]

    # labels
    set ports {vdd vss inp inn outp outn ctrl ibias}
    set probes {o1p o1n vcm1 fp fn}
    foreach net [concat $ports $probes] {
        set port [expr {$net in $ports}]
        # supply labels keep off the spine vias at the strap ends
        if {$net in {vdd vss}} {
            lassign [dict get $rings $net] x0 y0 x1 y1
            rivetcells::label $net m2 [rivetcells::r [expr {$x0 + 2.0}] $y0 [expr {$x1 - 2.0}] $y1] $port
            continue
        }
        set rect [label_rect $bus $net]
        rivetcells::label $net m2 $rect $port
    }
}

# the longest bus of a net
proc ota::label_rect {bus net} {
    set best ""
    set length -1
    dict for {c nets} $bus {
        if {![dict exists $nets $net]} continue
        set rect [dict get $nets $net]
        if {[rivetcells::rwidth $rect] > $length} {
            set length [rivetcells::rwidth $rect]
            set best $rect
        }
    }
    if {$best eq ""} {error "ota layout: no bus to label $net"}
    return $best
}

#------------------------------------------------------------------------------
# Miller branches
#------------------------------------------------------------------------------

# Capacitor plates sit either side of a gap on the axis that holds the
# TopMetal1 landing of each top plate; the resistor is outboard.
proc ota::caps_plan {cap res} {
    lassign [dict get $cap bbox] cx0 cy0 cx1 cy1
    lassign [dict get $res bbox] rx0 ry0 rx1 ry1
    set half_gap 3.0
    set xc [rivetcells::snap [expr {-($half_gap + $cx1)}]]
    set xr [rivetcells::snap [expr {$xc + $cx0 - 1.2 - $rx1}]]
    set height [expr {$cy1 - $cy0}]
    lassign [lrange [lindex [dict get $cap terms T] 0] 1 4] tx0 ty0 tx1 ty1
    # TopMetal1 landing: 1.64 um pad, Metal5 island 0.6 um off the plate
    set xv [rivetcells::snap [expr {-$half_gap + 0.6 + 0.31 + 0.05}]]
    set yv [rivetcells::snap [expr {$ty0 - $cy0 + 1.0}]]
    return [dict create cap $cap res $res xc $xc xr $xr xv $xv yv $yv \
        height [rivetcells::snap $height] cy [expr {-$cy0}]]
}

proc ota::caps_pins {index} {
    variable rows
    set spec [lindex $rows $index]
    set region [expr {2 * $index + 1}]
    set yv [dict get $spec yv]
    lassign [lrange [lindex [dict get $spec res terms N] 0] 1 4] nx0 ny0 nx1 ny1
    set yn [expr {[dict get $spec cy] + ($ny0 + $ny1) / 2.0}]
    lassign [dict get $spec cap bbox] cx0 cy0 cx1 cy1
    foreach sign {1 -1} top {o1p o1n} out {outp outn} {
        set xv [expr {$sign * [dict get $spec xv]}]
        set xr [expr {$sign * [dict get $spec xr]}]
        set xc [expr {$sign * [dict get $spec xc]}]
        add_pin $top $index fixed [list $xv] $yv m3 down cap
        add_pin $out $index fixed [list $xr] $yn m1 down res
        # keep trunks off the plates and the resistor
        m3_book cap $xc [expr {$cx1 + 0.3}] $region $region
        m3_book $out $xr 0.8 $region $region
    }
}

proc ota::caps_draw {spec y0} {
    set cap [dict get $spec cap]
    set res [dict get $spec res]
    set cy [expr {$y0 + [dict get $spec cy]}]
    set yv [expr {$y0 + [dict get $spec yv]}]
    lassign [lrange [lindex [dict get $cap terms T] 0] 1 4] tx0 ty0 tx1 ty1
    lassign [dict get $cap bbox] cx0 cy0 cx1 cy1
    lassign [lrange [lindex [dict get $res terms P] 0] 1 4] px0 py0 px1 py1
    # sign -1 is the left (p) branch
    foreach sign {1 -1} {
        set xc [expr {-$sign * [dict get $spec xc]}]
        set xr [expr {-$sign * [dict get $spec xr]}]
        set xv [expr {-$sign * [dict get $spec xv]}]
        rivetcells::place $cap $xc $cy
        rivetcells::place $res $xr $cy

        # top plate to the landing, down to Metal3
        if {$sign < 0} {
            set strip [rivetcells::r [expr {$xc + $tx1 - 2.0}] [expr {$yv - 0.82}] \
                                     [expr {$xv + 0.82}] [expr {$yv + 0.82}]]
        } else {
            set strip [rivetcells::r [expr {$xv - 0.82}] [expr {$yv - 0.82}] \
                                     [expr {$xc + $tx0 + 2.0}] [expr {$yv + 0.82}]]
        }
        rivetcells::paint m6 $strip
        rivetcells::paint via5 [rivetcells::r [expr {$xv - 0.31}] [expr {$yv - 0.31}] \
                                              [expr {$xv + 0.31}] [expr {$yv + 0.31}]]
        rivetcells::via $xv $yv m3 m5 v h h

        # bottom plate to the resistor head
        set xp [expr {$xr + ($px0 + $px1) / 2.0}]
        set yp [expr {$cy + ($py0 + $py1) / 2.0}]
        rivetcells::via $xp $yp m1 m5 h h h
        set xedge [expr {$sign < 0 ? $xc + $cx0 + 0.5 : $xc + $cx1 - 0.5}]
        rivetcells::wire m5 $xp $yp $xedge $yp 0.6
    }
}

#------------------------------------------------------------------------------
# Rails, rings and supplies
#------------------------------------------------------------------------------

proc ota::draw_rails_and_rings {ys} {
    variable rows
    variable inner
    variable ring_margin

    # band extents
    set bands [dict create]
    set index 0
    foreach spec $rows {
        set y0 [lindex $ys $index]
        set y1 [expr {$y0 + [dict get $spec height]}]
        set band [dict get $spec band]
        if {[dict exists $bands $band]} {
            lassign [dict get $bands $band] b0 b1
            dict set bands $band [list [expr {min($b0, $y0)}] [expr {max($b1, $y1)}]]
        } else {
            dict set bands $band [list $y0 $y1]
        }
        incr index
    }

    # band rings on common sides at +-xring
    set xring [rivetcells::snap [expr {$inner + $ring_margin + 0.15}]]
    set ring_rects {}
    set nwell_sides {}
    dict for {band extent} $bands {
        lassign $extent y0 y1
        set kind [band_kind $band]
        set box [rivetcells::r -$inner $y0 $inner $y1]
        if {$kind eq "nwell"} {
            set ring [rivetcells::nwell_ring $box vdd $ring_margin]
            lappend nwell_sides [dict get $ring centre]
        } elseif {$kind eq "psub"} {
            set ring [rivetcells::psub_ring $box vss $ring_margin]
        } else {
            continue
        }
        lappend ring_rects [dict get $ring bbox]
    }

    # outer substrate ring around everything
    set all ""
    foreach rect $ring_rects {set all [rivetcells::runion $all $rect]}
    set index 0
    foreach spec $rows {
        if {[dict exists $spec span]} {
            lassign [dict get $spec span] x0 x1
            set y0 [lindex $ys $index]
            set all [rivetcells::runion $all [rivetcells::r $x0 $y0 $x1 [expr {$y0 + [dict get $spec height]}]]]
        }
        incr index
    }
    set all [rivetcells::rgrow $all 1.0]
    lassign $all ax0 ay0 ax1 ay1
    set xo [expr {max(-$ax0, $ax1)}]
    set outer [rivetcells::psub_ring [rivetcells::r -$xo $ay0 $xo $ay1] vss 0.5]
    lassign [dict get $outer centre] ox0 oy0 ox1 oy1

    # source rails, joined runs tied out to a ring
    set supply_rects [dict create]
    set index 0
    foreach spec $rows {
        if {![dict exists $spec units]} {incr index; continue}
        set y0 [lindex $ys $index]
        set units [dict get $spec units]
        set supply [expr {[dict get $spec type] eq "p" ? "vdd" : "vss"}]
        set band [dict get $spec band]
        set runs [dict get $spec runs]
        set nrun [llength $runs]
        set k 0
        foreach run $runs {
            lassign $run net members
            set first [lindex $units [lindex $members 0]]
            set last [lindex $units [lindex $members end]]
            lassign [unit_rect $first [dict get $first rail]] x0 ry0 - ry1
            lassign [unit_rect $last [dict get $last rail]] - - x1 -
            set ry0 [expr {$ry0 + $y0}]
            set ry1 [expr {$ry1 + $y0}]
            if {$net eq $supply} {
                if {$k != 0 && $k != $nrun - 1} {
                    error "ota layout: a $net rail in row [dict get $spec name] does not reach a ring"
                }
                # N rows inside the sink ring reach on to the outer ring
                set reach [expr {$band in {outer sink} ? $ox1 : $xring}]
                if {$k == 0} {set x0 [expr {-$reach - 0.08}]}
                if {$k == $nrun - 1} {set x1 [expr {$reach + 0.08}]}
            }
            set rail [rivetcells::paint m1 [rivetcells::r $x0 $ry0 $x1 $ry1]]
            if {[dict exists $spec strap] && $net eq $supply} {
                rivetcells::paint m2 [lrange $rail 1 4]
                via_array via1 [lrange $rail 1 4]
                dict set supply_rects $net [lrange $rail 1 4]
            }
            incr k
        }
        incr index
    }

    # vdd spine on the n-well ring sides
    lassign [dict get $supply_rects vdd] sx0 sy0 sx1 sy1
    set ytop 0
    foreach c $nwell_sides {set ytop [expr {max($ytop, [lindex $c 3])}]}
    foreach sign {-1 1} {
        set x [expr {$sign * $xring}]
        rivetcells::paint m3 [rivetcells::r [expr {$x - 0.5}] $sy0 [expr {$x + 0.5}] [expr {$ytop + 0.5}]]
        via_array via2 [rivetcells::r [expr {$x - 0.5}] $sy0 [expr {$x + 0.5}] $sy1]
        # the ring around the second stage is already tied by the strap
        foreach c $nwell_sides {
            lassign $c cx0 cy0 cx1 cy1
            if {$cy0 < $sy1 && $cy1 > $sy0} continue
            set taken {}
            foreach yv [list [expr {($cy0 + $cy1) / 2.0}] [expr {$cy0 + 1.0}] [expr {$cy1 - 1.0}]] {
                set clear 1
                foreach t $taken {
                    if {abs($t - $yv) < 1.0} {set clear 0}
                }
                if {!$clear} continue
                lappend taken $yv
                rivetcells::via $x $yv m1 m3 v v h
            }
        }
    }
    return $supply_rects
}

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------

rivetcells::build ota [file join $root build mag] {
    ota::draw
}
