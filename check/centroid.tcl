#------------------------------------------------------------------------------
# centroid.tcl    Common-centroid check of device arrays
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] frontend.tcl]
source [file join $check::folder centroid_core.tcl]

namespace eval check::centroid {
    # Magic's names of the layers that weigh a unit
    variable devices {nmos pmos hvnmos hvpmos mimcap mimcapcontact npolyres ppolyres xpolyres}
}

# Device shapes of a cell and every cell below it, in the cell's own
# coordinates. Magic flattens the cell and saves the copy in scratch, where
# it is read back as plain rectangles.
proc check::centroid::device_shapes {cell scratch} {
    variable devices
    load $cell -silent
    set flat ${cell}__check_flat
    flatten $flat
    load $flat -silent
    save [file join $scratch $flat]
    set shapes {}
    foreach rect [check::mag::read_paint [file join $scratch $flat.mag] [tech lambda]] {
        if {[lindex $rect 0] in $devices} {lappend shapes $rect}
    }
    return $shapes
}

check::main centroid {
    set layout [check::open_layout]
    set cell [dict get $layout cell]
    if {[dict get $layout top arrays] > 0} {
        error "$cell holds arrayed instances, which the check cannot weigh one by one"
    }

    # transforms from the file
    set placements [dict create]
    foreach placement [check::mag::placements [dict get $layout path] [tech lambda]] {
        dict set placements [lindex $placement 0] [lrange $placement 1 end]
    }

    # placed instances
    set units {}
    set counts [dict create unit 0 dummy 0 other 0]
    select top cell
    set instances [instance list children]
    if {[llength $instances] != [llength [dict get $layout top uses]]} {
        error "Magic lists [llength $instances] instances of $cell, its file holds [llength [dict get $layout top uses]]"
    }
    foreach instance $instances {
        select clear
        select cell $instance
        set child [instance list celldef]
        set box [select bbox]
        select clear
        lassign [check::centroid::classify $instance $child] kind group
        dict incr counts $kind
        if {$kind ne "unit"} continue
        if {![dict exists $placements $instance]
                || [lindex [dict get $placements $instance] 0] ne $child} {
            error "Magic places $child as $instance, which the file of $cell does not"
        }
        lappend units [list $instance $group $child [lrange [dict get $placements $instance] 1 end] $box]
    }
    if {[llength $units] == 0} {
        error "no array unit (GROUP_INDEX) among the [llength $instances] instances of $cell"
    }

    # device shapes of each unit cell
    set shapes [dict create]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] check-centroid-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    try {
        foreach unit $units {
            set child [lindex $unit 2]
            if {![dict exists $shapes $child]} {
                dict set shapes $child [check::centroid::device_shapes $child $scratch]
            }
        }
    } finally {
        file delete -force $scratch
    }

    # shapes placed in the top cell
    set rects {}
    foreach unit $units {
        lassign $unit instance group child transform box
        if {[llength [dict get $shapes $child]] == 0} {
            error "unit $instance ($child) holds no device layer ([join $check::centroid::devices {, }])"
        }
        lassign $box bx0 by0 bx1 by1
        foreach shape [dict get $shapes $child] {
            lassign [check::mag::transform $shape $transform] - x0 y0 x1 y1
            # The file's transform must agree with what Magic placed
            if {$x0 < $bx0 || $y0 < $by0 || $x1 > $bx1 || $y1 > $by1} {
                error "device shapes of $instance fall outside its box {$box} in Magic"
            }
            lappend rects [list $group $x0 $y0 $x1 $y1 $instance]
        }
    }

    set result [check::centroid::judge $rects]
    set lines [list [format "%s: %d array units, %d dummies, %d other instances" \
        $cell [dict get $counts unit] [dict get $counts dummy] [dict get $counts other]]]
    concat $lines [check::centroid::report $result [dict get $layout unit]]
}
