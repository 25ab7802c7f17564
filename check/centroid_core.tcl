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

# rects: {group x0 y0 x1 y1} in database units, one per unit. Returns a dict:
#   groups     group -> {units area x y} (centroid in database units)
#   pairs      every {group group offset}
#   largest    the pair with the largest offset
#   failing    the pairs whose offset exceeds limit
#   offending  the groups in most failing pairs
#   verdict    pass or fail
# The comparison is exact: with area sums A and area-weighted sums of
# x0+x1 (X), two centroids differ by more than limit when
# (Xg*Ah - Xh*Ag)^2 + (Yg*Ah - Yh*Ag)^2 > (2*Ag*Ah*limit)^2.
proc check::centroid::judge {rects {limit 1}} {
    if {![string is entier -strict $limit] || $limit < 0} {
        error "limit must be a whole number of database units, not '$limit'"
    }

    set sums [dict create]
    foreach rect $rects {
        if {[llength $rect] != 5} {error "not a {group x0 y0 x1 y1} rectangle: '$rect'"}
        lassign $rect group x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {
            if {![string is entier -strict $value]} {
                error "group $group: coordinate '$value' is not a whole database unit"
            }
        }
        if {$x0 >= $x1 || $y0 >= $y1} {error "group $group: empty rectangle '$rect'"}
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {![dict exists $sums $group]} {dict set sums $group {0 0 0 0}}
        lassign [dict get $sums $group] units total sumx sumy
        dict set sums $group [list [incr units] [expr {$total + $area}] \
            [expr {$sumx + $area * ($x0 + $x1)}] [expr {$sumy + $area * ($y0 + $y1)}]]
    }

    set names [lsort -dictionary [dict keys $sums]]
    if {[llength $names] == 0} {error "no device group in the array"}
    if {[llength $names] == 1} {error "only one device group ([lindex $names 0]), nothing to compare"}

    # centroids
    set groups [dict create]
    foreach group $names {
        lassign [dict get $sums $group] units total sumx sumy
        dict set groups $group [dict create units $units area $total \
            x [expr {double($sumx) / (2 * $total)}] y [expr {double($sumy) / (2 * $total)}]]
    }

    # pairs
    set pairs {}
    set failing {}
    set largest ""
    set counts [dict create]
    foreach group $names {dict set counts $group 0}
    for {set i 0} {$i < [llength $names]} {incr i} {
        for {set k [expr {$i + 1}]} {$k < [llength $names]} {incr k} {
            set g [lindex $names $i]
            set h [lindex $names $k]
            lassign [dict get $sums $g] - ag xg yg
            lassign [dict get $sums $h] - ah xh yh
            set dx [expr {$xg * $ah - $xh * $ag}]
            set dy [expr {$yg * $ah - $yh * $ag}]
            set scale [expr {2 * $ag * $ah}]
            set square [expr {$dx * $dx + $dy * $dy}]
            set offset [expr {sqrt(double($square)) / double($scale)}]
            set pair [list $g $h $offset]
            lappend pairs $pair
            if {$largest eq "" || $offset > [lindex $largest 2]} {set largest $pair}
            if {$square > $scale * $scale * $limit * $limit} {
                lappend failing $pair
                dict incr counts $g
                dict incr counts $h
            }
        }
    }

    # offending groups
    set offending {}
    if {[llength $failing] > 0} {
        set most [tcl::mathfunc::max {*}[dict values $counts]]
        foreach group $names {
            if {[dict get $counts $group] == $most} {lappend offending $group}
        }
    }

    return [dict create groups $groups pairs $pairs largest $largest \
        failing $failing offending $offending limit $limit \
        verdict [expr {[llength $failing] == 0 ? "pass" : "fail"}]]
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

# Report lines of a verdict; unit is um per database unit ("" to leave out
# microns).
proc check::centroid::report {result {unit ""}} {
    set lines {}
    lappend lines [format "%-12s %6s %14s %14s" group units "x (dbu)" "y (dbu)"]
    dict for {group data} [dict get $result groups] {
        lappend lines [format "%-12s %6d %14.3f %14.3f" $group \
            [dict get $data units] [dict get $data x] [dict get $data y]]
    }

    set limit [dict get $result limit]
    lassign [dict get $result largest] g h offset
    lappend lines "largest offset $g to $h: [distance $offset $unit], limit $limit dbu"

    foreach pair [dict get $result failing] {
        lassign $pair g h offset
        lappend lines "FAIL groups $g and $h differ by [distance $offset $unit], limit $limit dbu"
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
