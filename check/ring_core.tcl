#------------------------------------------------------------------------------
# ring_core.tcl    Closure of guard rings traced on a raster
#------------------------------------------------------------------------------

namespace eval check::ring {
    variable classes {ptap ntap metal1 device}
}

#------------------------------------------------------------------------------
# Rectangles
#------------------------------------------------------------------------------

proc check::ring::validate {rects} {
    variable classes
    foreach rect $rects {
        if {[llength $rect] != 5} {error "not a {class x0 y0 x1 y1} rectangle: '$rect'"}
        lassign $rect class x0 y0 x1 y1
        if {$class ni $classes} {error "unknown class '$class' (known: $classes)"}
        foreach value [list $x0 $y0 $x1 $y1] {
            if {![string is entier -strict $value]} {
                error "$class rectangle '$rect': coordinate '$value' is not a whole database unit"
            }
        }
        if {$x0 >= $x1 || $y0 >= $y1} {error "empty $class rectangle '$rect'"}
    }
}

# Two rectangles that overlap or share a piece of edge are connected. Ones
# that meet only at a corner are not, as in Magic.
proc check::ring::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set overlapx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set overlapy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    if {$overlapx < 0 || $overlapy < 0} {return 0}
    return [expr {$overlapx > 0 || $overlapy > 0}]
}

proc check::ring::overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)}]
}

proc check::ring::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect rx0 ry0 rx1 ry1
        set x0 [expr {min($x0, $rx0)}]
        set y0 [expr {min($y0, $ry0)}]
        set x1 [expr {max($x1, $rx1)}]
        set y1 [expr {max($y1, $ry1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Connected groups of rectangles, each a list of {x0 y0 x1 y1}. Sorted by
# left edge, a rectangle is compared only with those that reach its x.
proc check::ring::components {rects} {
    set order [lsort -integer -index 0 $rects]
    set count [llength $order]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {lappend parent $i}

    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $order $i]
        set right [lindex $a 2]
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            set b [lindex $order $k]
            if {[lindex $b 0] > $right} break
            if {[touch $a $b]} {
                set ra [root parent $i]
                set rb [root parent $k]
                if {$ra != $rb} {lset parent $ra $rb}
            }
        }
    }

    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] [lindex $order $i]
    }
    return [dict values $groups]
}

proc check::ring::root {parentName i} {
    upvar 1 $parentName parent
    while {[lindex $parent $i] != $i} {
        lset parent $i [lindex $parent [lindex $parent $i]]
        set i [lindex $parent $i]
    }
    return $i
}

#------------------------------------------------------------------------------
# Raster
#------------------------------------------------------------------------------

# Rasterises rects on the grid of their own edges, with one free cell
# around, and floods the free cells from that frame. The flood moves
# diagonally too, so it passes where two shapes meet only at a corner: such
# a zero-width gap leaves the loop open, in keeping with touch. Returns a
# dict: pieces (4-connected groups of drawn cells), enclosed (free cells the
# flood never reached) and reached (the devices that it did reach).
proc check::ring::trace {rects devices} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # drawn cells
    set cells [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -sorted -integer -exact $xs $x0]
        set i1 [lsearch -sorted -integer -exact $xs $x1]
        set j0 [lsearch -sorted -integer -exact $ys $y0]
        set j1 [lsearch -sorted -integer -exact $ys $y1]
        for {set j $j0} {$j < $j1} {incr j} {
            for {set i $i0} {$i < $i1} {incr i} {
                lset cells [expr {$j * $nx + $i}] 1
            }
        }
    }

    # pieces
    set pieces 0
    set seen [lrepeat [expr {$nx * $ny}] 0]
    for {set start 0} {$start < $nx * $ny} {incr start} {
        if {[lindex $cells $start] != 1 || [lindex $seen $start]} continue
        incr pieces
        lset seen $start 1
        set stack [list $start]
        while {[llength $stack] > 0} {
            set cell [lindex $stack end]
            set stack [lreplace $stack end end]
            set i [expr {$cell % $nx}]
            set j [expr {$cell / $nx}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
                set next [expr {$b * $nx + $a}]
                if {[lindex $cells $next] == 1 && ![lindex $seen $next]} {
                    lset seen $next 1
                    lappend stack $next
                }
            }
        }
    }

    # flood from the frame (cell 0 is a corner of the frame, always free)
    set outside [lrepeat [expr {$nx * $ny}] 0]
    lset outside 0 1
    set stack {0}
    while {[llength $stack] > 0} {
        set cell [lindex $stack end]
        set stack [lreplace $stack end end]
        set i [expr {$cell % $nx}]
        set j [expr {$cell / $nx}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            set next [expr {$b * $nx + $a}]
            if {[lindex $cells $next] == 0 && ![lindex $outside $next]} {
                lset outside $next 1
                lappend stack $next
            }
        }
    }

    set enclosed 0
    for {set cell 0} {$cell < $nx * $ny} {incr cell} {
        if {[lindex $cells $cell] == 0 && ![lindex $outside $cell]} {incr enclosed}
    }

    # devices: one reached free cell under a device is enough
    set left [lindex $xs 0]
    set right [lindex $xs end]
    set bottom [lindex $ys 0]
    set top [lindex $ys end]
    set reached {}
    foreach device $devices {
        lassign $device x0 y0 x1 y1
        if {$x0 < $left || $x1 > $right || $y0 < $bottom || $y1 > $top} {
            lappend reached $device
            continue
        }
        set i0 [lsearch -sorted -integer -bisect $xs $x0]
        set i1 [expr {[lsearch -sorted -integer -bisect $xs [expr {$x1 - 1}]]}]
        set j0 [lsearch -sorted -integer -bisect $ys $y0]
        set j1 [expr {[lsearch -sorted -integer -bisect $ys [expr {$y1 - 1}]]}]
        set hit 0
        for {set j $j0} {$j <= $j1 && !$hit} {incr j} {
            for {set i $i0} {$i <= $i1} {incr i} {
                if {[lindex $outside [expr {$j * $nx + $i}]]} {set hit 1; break}
            }
        }
        if {$hit} {lappend reached $device}
    }

    return [dict create pieces $pieces enclosed $enclosed reached $reached]
}

#------------------------------------------------------------------------------
# Verdict
#------------------------------------------------------------------------------

# Metal1 of a ring: the Metal1 over its tap diffusion
proc check::ring::over {metal tap box} {
    set out {}
    foreach m $metal {
        if {![overlap $m $box]} continue
        lassign $m mx0 my0 mx1 my1
        foreach t $tap {
            if {![overlap $m $t]} continue
            lassign $t tx0 ty0 tx1 ty1
            lappend out [list [expr {max($mx0, $tx0)}] [expr {max($my0, $ty0)}] \
                              [expr {min($mx1, $tx1)}] [expr {min($my1, $ty1)}]]
        }
    }
    return $out
}

# rects: {class x0 y0 x1 y1} in database units, class one of ptap, ntap
# (tap diffusion with its contacts), metal1 (with every type that carries
# Metal1) and device (transistor diffusion). Every connected piece of tap is
# a ring. Its tap and the Metal1 over it must each be one piece, and no
# device that overlaps the ring's bounding box may be reached from outside.
# A ring around no device must still enclose some area. Returns a dict:
# rings (list of dicts: kind, box, devices, tap, metal, problems) and verdict.
proc check::ring::judge {rects} {
    validate $rects
    set layers [dict create ptap {} ntap {} metal1 {} device {}]
    foreach rect $rects {
        dict lappend layers [lindex $rect 0] [lrange $rect 1 4]
    }

    set rings {}
    foreach kind {ptap ntap} {
        set found {}
        foreach tap [components [dict get $layers $kind]] {
            lappend found [list [bbox $tap] $tap]
        }
        foreach item [lsort -index 0 -command compare_box $found] {
            lassign $item box tap
            lappend rings [judge_one $kind $box $tap [dict get $layers metal1] [dict get $layers device]]
        }
    }
    if {[llength $rings] == 0} {error "no guard ring: the layout holds no tap diffusion"}

    set verdict pass
    foreach ring $rings {
        if {[llength [dict get $ring problems]] > 0} {set verdict fail}
    }
    return [dict create rings $rings verdict $verdict]
}

proc check::ring::compare_box {a b} {
    foreach index {1 0 3 2} {
        set d [expr {[lindex $a $index] - [lindex $b $index]}]
        if {$d != 0} {return [expr {$d < 0 ? -1 : 1}]}
    }
    return 0
}

proc check::ring::judge_one {kind box tap metal devices} {
    set inside {}
    foreach device $devices {
        if {[overlap $device $box]} {lappend inside $device}
    }

    set problems {}
    set result [trace $tap $inside]
    dict set result shapes [llength $tap]
    if {[dict get $result pieces] != 1} {
        lappend problems "tap diffusion is in [dict get $result pieces] pieces"
    }
    lappend problems {*}[closure "tap diffusion" $result $inside]

    set over [over $metal $tap $box]
    if {[llength $over] == 0} {
        lappend problems "no Metal1 over the tap"
        set metalResult [dict create pieces 0 enclosed 0 reached $inside shapes 0]
    } else {
        set metalResult [trace $over $inside]
        dict set metalResult shapes [llength $over]
        if {[dict get $metalResult pieces] != 1} {
            lappend problems "Metal1 over the tap is in [dict get $metalResult pieces] pieces"
        }
        lappend problems {*}[closure "Metal1 over the tap" $metalResult $inside]
    }

    return [dict create kind $kind box $box devices [llength $inside] \
        tap $result metal $metalResult problems $problems]
}

proc check::ring::closure {what result inside} {
    set reached [dict get $result reached]
    if {[llength $reached] > 0} {
        set count [llength $reached]
        set shapes [expr {$count == 1 ? "shape" : "shapes"}]
        return [list "$what is open, $count device $shapes reachable from outside (first at [lindex $reached 0] dbu)"]
    }
    if {[llength $inside] == 0 && [dict get $result enclosed] == 0} {
        return [list "$what is open, it encloses no area"]
    }
    return {}
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

proc check::ring::report {result {unit ""}} {
    set names {ptap psub ntap nwell}
    set lines {}
    set number 0
    foreach ring [dict get $result rings] {
        incr number
        set box [dict get $ring box]
        if {$unit ne ""} {
            set where [format "%.3f %.3f %.3f %.3f um" {*}[lmap v $box {expr {$v * $unit}}]]
        } else {
            set where "[join $box] dbu"
        }
        set name "[dict get $names [dict get $ring kind]] ring $number at $where"
        set problems [dict get $ring problems]
        if {[llength $problems] == 0} {
            lappend lines "$name: closed, Metal1 closed, [dict get $ring devices] device shapes inside"
        }
        foreach problem $problems {
            lappend lines "FAIL $name: $problem"
        }
    }
    lappend lines [expr {[dict get $result verdict] eq "pass" ? "pass" : "FAIL [llength [failed $result]] of $number rings not closed"}]
    return $lines
}

proc check::ring::failed {result} {
    set out {}
    foreach ring [dict get $result rings] {
        if {[llength [dict get $ring problems]] > 0} {lappend out $ring}
    }
    return $out
}
