#------------------------------------------------------------------------------
# check_cells.test    Centroid and ring checks on the built cells
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Runs one check from the project root on build/mag/CELL.mag and returns
# its exit status and last line. A missing layout fails in the check itself.
proc check {kind cell} {
    set status 0
    set here [pwd]
    cd $::root
    if {[catch {exec [info nameofexecutable] check/run.tcl $kind build/mag/$cell.mag 2>@1} output options]} {
        set status 1
    }
    cd $here
    return [list $status [lindex [split [string trim $output] \n] end]]
}

foreach cell {caparray prim_diffpair prim_cmirror} {
    test centroid-$cell "array centroids of $cell coincide" -body {
        check centroid $cell
    } -result {0 {centroid: pass}}
}

foreach cell {prim_psubring prim_nwring prim_diffpair prim_cmirror prim_tgate prim_nswitch ota} {
    test ring-$cell "guard rings of $cell are closed" -body {
        check ring $cell
    } -result {0 {ring: pass}}
}

test missing-layout {a cell that was never built fails} -body {
    lindex [check ring nocell] 0
} -result 1

cleanupTests
