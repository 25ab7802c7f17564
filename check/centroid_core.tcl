#------------------------------------------------------------------------------
# centroid_core.tcl    Group centroids of a common-centroid array
#------------------------------------------------------------------------------

namespace eval check::centroid {}

#------------------------------------------------------------------------------
# Instance names
#------------------------------------------------------------------------------

# Kind of a placed instance: {unit GROUP}, {dummy ""} or {other ""}.
# Array units are named GROUP_INDEX and dummies DUMMY_INDEX. Magic names an
# unnamed instance CELL_INDEX, which also fits the pattern, so a prefix equal
# to the instance's own cell is no group.
proc check::centroid::classify {name cell} {
    if {![regexp {^(.+)_([0-9]+)$} $name -> prefix index]} {
        return [list other ""]
    }
    if {$prefix eq "DUMMY"} {return [list dummy ""]}
    if {$prefix eq $cell} {return [list other ""]}
    return [list unit $prefix]
}

#------------------------------------------------------------------------------
# Verdict
#------------------------------------------------------------------------------

# rects: {group x0 y0 x1 y1 ?unit?}, the device shapes of the array units
# in database units. Shapes that name the same unit belong to it, and a
# shape without a unit name is a unit of its own. Returns a dict:
#   groups     group -> {array units area x y} (centroid in database units)
#   arrays     every array as {groups {group ...} largest pair}
#   pairs      every {group group offset} within an array
#   largest    the pair with the largest offset
#   failing    the pairs whose offset exceeds limit
#   lone       the groups with no other group in their array
#   offending  the lone groups and, in each array, the groups in most
#              failing pairs
#   verdict    pass or fail
# The comparison is exact: with area sums A and area-weighted sums of
# x0+x1 (X), two centroids differ by more than limit when
# (Xg*Ah - Xh*Ag)^2 + (Yg*Ah - Yh*Ag)^2 > (2*Ag*Ah*limit)^2.
proc check::centroid::judge {rects {limit 1}} {
    if {![string is entier -strict $limit] || $limit < 0} {
        error "limit must be a whole number of database units, not '$limit'"
    }

    # sums and extents
    set sums [dict create]
    set extents [dict create]
    set units [dict create]
    set owners [dict create]
    set count 0
    foreach rect $rects {
        if {[llength $rect] ni {5 6}} {error "not a {group x0 y0 x1 y1 ?unit?} rectangle: '$rect'"}
        lassign $rect group x0 y0 x1 y1 unit
        if {$group eq ""} {error "rectangle without a group: '$rect'"}
        foreach value [list $x0 $y0 $x1 $y1] {
            if {![string is entier -strict $value]} {
                error "group $group: coordinate '$value' is not a whole database unit"
            }
        }
        if {$x0 >= $x1 || $y0 >= $y1} {error "group $group: empty rectangle '$rect'"}
        if {[llength $rect] == 5} {
            set unit "#[incr count]"
        } elseif {$unit eq ""} {
            error "group $group: empty unit name in '$rect'"
        } elseif {[dict exists $owners $unit] && [dict get $owners $unit] ne $group} {
            error "unit $unit is in groups [dict get $owners $unit] and $group"
        }
        dict set owners $unit $group
        dict set units $group $unit 1

        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0 0}
            dict set extents $group [list $x0 $y0 $x1 $y1]
        }
        lassign [dict get $sums $group] total sumx sumy
        dict set sums $group [list [expr {$total + $area}] \
            [expr {$sumx + $area * ($x0 + $x1)}] [expr {$sumy + $area * ($y0 + $y1)}]]
        lassign [dict get $extents $group] ex0 ey0 ex1 ey1
        dict set extents $group [list [expr {min($ex0, $x0)}] [expr {min($ey0, $y0)}] \
            [expr {max($ex1, $x1)}] [expr {max($ey1, $y1)}]]
    }

    set names [lsort -dictionary [dict keys $sums]]
    if {[llength $names] == 0} {error "no device group in the array"}
    if {[llength $names] == 1} {error "only one device group ([lindex $names 0]), nothing to compare"}

    # Arrays are the groups linked by overlapping extents. Two groups whose
    # extents share no area cannot have one centroid, so they are taken for
    # parts of different arrays.
    set arrays {}
    foreach group $names {
        set joined [list $group]
        set others {}
        foreach array $arrays {
            set linked 0
            foreach member $array {
                if {[overlap [dict get $extents $group] [dict get $extents $member]]} {
                    set linked 1
                    break
                }
            }
            if {$linked} {
                set joined [concat $joined $array]
            } else {
                lappend others $array
            }
        }
        set arrays [concat $others [list $joined]]
    }
    set sorted {}
    foreach array $arrays {lappend sorted [lsort -dictionary $array]}
    set arrays [lsort -dictionary -index 0 $sorted]
    set membership [dict create]
    set number 0
    foreach array $arrays {
        incr number
        foreach group $array {dict set membership $group $number}
    }

    # centroids
    set groups [dict create]
    foreach group $names {
        lassign [dict get $sums $group] total sumx sumy
        dict set groups $group [dict create array [dict get $membership $group] \
            units [dict size [dict get $units $group]] area $total \
            x [expr {double($sumx) / (2 * $total)}] y [expr {double($sumy) / (2 * $total)}]]
    }

    # pairs within each array
    set pairs {}
    set failing {}
    set largest ""
    set lone {}
    set offending {}
    set summaries {}
    foreach array $arrays {
        if {[llength $array] == 1} {
            lappend lone [lindex $array 0]
            lappend offending [lindex $array 0]
            lappend summaries [dict create groups $array largest ""]
            continue
        }
        set worst ""
        set counts [dict create]
        foreach group $array {dict set counts $group 0}
        for {set i 0} {$i < [llength $array]} {incr i} {
            for {set k [expr {$i + 1}]} {$k < [llength $array]} {incr k} {
                set g [lindex $array $i]
                set h [lindex $array $k]
                lassign [dict get $sums $g] ag xg yg
                lassign [dict get $sums $h] ah xh yh
                set dx [expr {$xg * $ah - $xh * $ag}]
                set dy [expr {$yg * $ah - $yh * $ag}]
                set scale [expr {2 * $ag * $ah}]
                set square [expr {$dx * $dx + $dy * $dy}]
                set offset [expr {sqrt(double($square)) / double($scale)}]
                set pair [list $g $h $offset]
                lappend pairs $pair
                if {$worst eq "" || $offset > [lindex $worst 2]} {set worst $pair}
                if {$square > $scale * $scale * $limit * $limit} {
                    lappend failing $pair
                    dict incr counts $g
                    dict incr counts $h
                }
            }
        }
        lappend summaries [dict create groups $array largest $worst]
        if {$largest eq "" || [lindex $worst 2] > [lindex $largest 2]} {set largest $worst}

        # offending groups of this array
        set most [tcl::mathfunc::max {*}[dict values $counts]]
        if {$most > 0} {
            foreach group $array {
                if {[dict get $counts $group] == $most} {lappend offending $group}
            }
        }
    }

    set passed [expr {[llength $failing] == 0 && [llength $lone] == 0}]
    return [dict create groups $groups arrays $summaries pairs $pairs largest $largest \
        failing $failing lone $lone offending [lsort -dictionary $offending] limit $limit \
        verdict [expr {$passed ? "pass" : "fail"}]]
}

# Whether two {x0 y0 x1 y1} boxes share some area; boxes that only touch
# do not.
proc check::centroid::overlap {first second} {
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    return [expr {max($ax0, $bx0) < min($ax1, $bx1) && max($ay0, $by0) < min($ay1, $by1)}]
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

# Report lines of a verdict; unit is um per database unit ("" to leave out
# microns).
proc check::centroid::report {result {unit ""}} {
    set lines {}
    lappend lines [format "%-12s %5s %6s %14s %14s" group array units "x (dbu)" "y (dbu)"]
    dict for {group data} [dict get $result groups] {
        lappend lines [format "%-12s %5d %6d %14.3f %14.3f" $group [dict get $data array] \
            [dict get $data units] [dict get $data x] [dict get $data y]]
    }

    set limit [dict get $result limit]
    foreach array [dict get $result arrays] {
        if {[dict get $array largest] eq ""} continue
        lassign [dict get $array largest] g h offset
        lappend lines "largest offset $g to $h: [distance $offset $unit], limit $limit dbu"
    }

    foreach pair [dict get $result failing] {
        lassign $pair g h offset
        lappend lines "FAIL groups $g and $h differ by [distance $offset $unit], limit $limit dbu"
    }
    foreach group [dict get $result lone] {
        lappend lines "FAIL group $group overlaps no other group"
    }
    if {[dict get $result verdict] eq "fail"} {
        set offending [dict get $result offending]
        set noun [expr {[llength $offending] == 1 ? "group" : "groups"}]
        lappend lines "FAIL offending $noun [join $offending {, }]"
    } else {
        lappend lines pass
    }
    return $lines
}

proc check::centroid::distance {offset unit} {
    set text [format "%.3f dbu" $offset]
    if {$unit ne ""} {append text [format " (%.4f um)" [expr {$offset * $unit}]]}
    return $text
}
