#------------------------------------------------------------------------------
# route.tcl    Via stacks, wires, buses and device rows
#------------------------------------------------------------------------------

namespace eval rivetcells {}

#------------------------------------------------------------------------------
# Vias and wires
#------------------------------------------------------------------------------

# Metal pad around a 0.2 um via, capped along dir
proc rivetcells::via_pad {x y dir grow {minarea 0}} {
    set hx 0.1; set hy 0.1
    if {$dir eq "h"} {set hx 0.145} else {set hy 0.145}
    set rc [r [expr {$x-$hx-$grow}] [expr {$y-$hy-$grow}] \
              [expr {$x+$hx+$grow}] [expr {$y+$hy+$grow}]]
    if {$minarea > 0} {
        set rc [minarea $rc $minarea [expr {$dir eq "h" ? "x" : "y"}]]
    }
    return $rc
}

# Via stack between two metals
proc rivetcells::via {x y from to {botdir h} {topdir v} {middir h}} {
    set a [mindex $from]; set b [mindex $to]
    if {$a > $b} {lassign [list $a $b $botdir $topdir] b a topdir botdir}
    if {$a == $b} {return {}}
    set x [snap $x]; set y [snap $y]
    set out {}
    for {set m $a} {$m <= $b} {incr m} {
        # Metal1 is grown by 0.005 um to enclose Via1 by 0.01 um, because
        # the border of the via area gives only 0.005 um.
        set grow [expr {$m == 1 ? 0.005 : 0.0}]
        if {$m == $a} {
            set rc [via_pad $x $y $botdir $grow]
        } elseif {$m == $b} {
            set rc [via_pad $x $y $topdir $grow]
        } else {
            # A middle pad has no wire, so it must meet the area rule alone
            set rc [via_pad $x $y $middir $grow 0.15]
        }
        lappend out [paint m$m $rc]
    }

    # One cut per level
    set cut [r [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]]
    for {set m $a} {$m < $b} {incr m} {
        paint via$m $cut
    }
    return $out
}

# Straight wire on its centre line
proc rivetcells::wire {layer x0 y0 x1 y1 {w ""} {ext ""}} {
    if {$w eq ""} {set w [expr {$layer eq "m1" ? 0.16 : 0.2}]}
    # The ends are extended by default far enough to cap a via on them
    if {$ext eq ""} {set ext [expr {$layer eq "m1" ? 0.15 : 0.145}]}
    set hw [expr {$w/2.0}]
    if {abs($y0-$y1) < 1e-6} {
        set rc [r [expr {min($x0,$x1)-$ext}] [expr {$y0-$hw}] [expr {max($x0,$x1)+$ext}] [expr {$y0+$hw}]]
    } elseif {abs($x0-$x1) < 1e-6} {
        set rc [r [expr {$x0-$hw}] [expr {min($y0,$y1)-$ext}] [expr {$x0+$hw}] [expr {max($y0,$y1)+$ext}]]
    } else {
        error "rivetcells::wire: not Manhattan ($x0,$y0)-($x1,$y1)"
    }
    return [paint $layer $rc]
}

# Manhattan path through points
proc rivetcells::path {layer pts {w ""}} {
    set out {}
    foreach {x0 y0} [lrange $pts 0 end-2] {x1 y1} [lrange $pts 2 end] {
        if {$x1 eq ""} break
        lappend out [wire $layer $x0 $y0 $x1 $y1 $w]
    }
    return $out
}

# Vertical drop on vlayer between two metals
proc rivetcells::drop {x y from y1 to {vlayer m3}} {
    set out {}
    if {$from ne $vlayer} {lappend out {*}[via $x $y $from $vlayer]}
    lappend out [wire $vlayer $x $y $x $y1]
    if {$to ne $vlayer} {lappend out {*}[via $x $y1 $to $vlayer]}
    return $out
}

# Horizontal bus with a drop from each point
proc rivetcells::bus {net y points {layer m2} {w 0.2} {vlayer m3}} {
    set xs {}
    foreach pt $points {lappend xs [lindex $pt 0]}
    set xs [lsort -real $xs]
    set t [wire $layer [lindex $xs 0] $y [lindex $xs end] $y $w]
    foreach pt $points {
        lassign $pt x py pl
        drop $x $py $pl $y $layer $vlayer
    }
    return [dict create $net [list $t]]
}

# Join collinear terminals
proc rivetcells::tjoin {terms} {
    set bb ""
    set layer [lindex $terms 0 0]
    foreach t $terms {set bb [runion $bb [trect $t]]}
    # Collinear only if the span keeps the first terminal's height or width
    lassign [trect [lindex $terms 0]] x0 y0 x1 y1
    lassign $bb bx0 by0 bx1 by1
    if {abs(($y1-$y0) - ($by1-$by0)) < 1e-6} {
        return [paint $layer $bb]
    }
    if {abs(($x1-$x0) - ($bx1-$bx0)) < 1e-6} {
        return [paint $layer $bb]
    }
    error "rivetcells::tjoin: terminals are not collinear"
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------

# Abutment half width, diffusion or dummy links
proc rivetcells::abut_hx {dev} {
    set nf [dict get $dev nf]
    set p [dict get $dev p]
    set hx [expr {$nf*$p/2.0 + 0.15}]
    if {[dict get $dev dummy]} {set hx [expr {$nf*$p/2.0 + 0.53}]}
    return $hx
}

# Row of MOS units in pattern order, left to right
proc rivetcells::row {units pattern x0 y {gap 0.4} {hxs {}}} {
    set x $x0
    set placed {}
    set bb ""
    set i 0
    foreach k $pattern {
        set dev [dict get $units $k]
        set hx [abut_hx $dev]
        # Slot as wide as the unit stacked above
        if {[llength $hxs] > $i} {set hx [expr {max($hx, [lindex $hxs $i])}]}
        set cx [expr {$x + $hx}]
        set pd [place $dev $cx $y [unit_name $k $i]]
        dict set pd key $k
        dict set pd index $i
        lappend placed $pd
        set bb [runion $bb [dict get $pd bbox]]
        set x [expr {$cx + $hx + $gap}]
        incr i
    }

    # One n-well is painted over the whole PMOS row, because separate unit
    # wells (0.31 um around each diffusion) would break the NW.b1 spacing.
    set wells ""
    foreach u $placed {
        if {[dict get $u type] eq "p"} {
            set wells [runion $wells [well_rect $u]]
        }
    }
    if {$wells ne ""} {paint nwell $wells}
    return [dict create units $placed bbox $bb]
}

# Instance name of a row unit, KEY_INDEX or DUMMY_INDEX for the X key. A
# stacked row adds a suffix to its keys, because the centroid check groups
# units by name and its groups must stay apart from the row below.
proc rivetcells::unit_name {key index {suffix ""}} {
    if {$key eq "X"} {return DUMMY_$index}
    return $key${suffix}_$index
}

# N-well of a placed PMOS unit
proc rivetcells::well_rect {u} {
    set hx [expr {[dict get $u nf]*[dict get $u p]/2.0 + 0.15 + 0.31}]
    set hy [expr {[dict get $u w]/2.0 + 0.31}]
    set x [dict get $u x]
    set y [expr {[dict get $u y] + [mos_dy]}]
    return [r [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]]
}

# Units of a row by key
proc rivetcells::row_units {row keys} {
    set out {}
    foreach u [dict get $row units] {
        if {[dict get $u key] in $keys} {lappend out $u}
    }
    return $out
}

# Terminals of units by name
proc rivetcells::unit_terms {units term} {
    set out {}
    foreach u $units {lappend out {*}[dict get $u terms $term]}
    return $out
}

# Drop points of units by terminal
proc rivetcells::unit_drops {units term {dx 0}} {
    set out {}
    foreach u $units {
        lassign [dict get $u drops $term] x y
        set layer [lindex [dict get $u terms $term] 0 0]
        lappend out [list [snap [expr {$x+$dx}]] $y $layer]
    }
    return $out
}
