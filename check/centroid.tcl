#------------------------------------------------------------------------------
# centroid.tcl    Common-centroid check of device arrays
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] frontend.tcl]
source [file join $check::folder centroid_core.tcl]

check::main centroid {
    set layout [check::open_layout]
    set cell [dict get $layout cell]
    if {[dict get $layout top arrays] > 0} {
        error "$cell holds arrayed instances, which the check cannot weigh one by one"
    }

    # placed instances
    set rects {}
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
        if {$kind eq "unit"} {lappend rects [list $group {*}$box]}
    }

    if {[llength $rects] == 0} {
        error "no array unit (GROUP_INDEX) among the [llength $instances] instances of $cell"
    }
    set result [check::centroid::judge $rects]
    set lines [list [format "%s: %d array units, %d dummies, %d other instances" \
        $cell [dict get $counts unit] [dict get $counts dummy] [dict get $counts other]]]
    concat $lines [check::centroid::report $result [dict get $layout unit]]
}
