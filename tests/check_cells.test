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

foreach cell {
    caparray_s      caparray      caparray_l
    prim_diffpair_s prim_diffpair prim_diffpair_l
    prim_cmirror_s  prim_cmirror  prim_cmirror_l
} {
    test centroid-$cell "array centroids of $cell coincide" -body {
        check centroid $cell
    } -result {0 {centroid: pass}}
}

# An ABAB pair is not common-centroid, and the check must see it
test centroid-prim_idpair {the interdigitated pair's centroids differ} -body {
    set here [pwd]
    cd $root
    set status [catch {exec [info nameofexecutable] check/run.tcl centroid build/mag/prim_idpair.mag 2>@1} output]
    cd $here
    list $status [regexp {centroid: FAIL offending groups A, B} $output]
} -result {1 1}

foreach cell {
    prim_psubring_s prim_psubring prim_psubring_l
    prim_nwring_s   prim_nwring   prim_nwring_l
    prim_diffpair_s prim_diffpair prim_diffpair_l
    prim_idpair_s   prim_idpair   prim_idpair_l
    prim_cmirror_s  prim_cmirror  prim_cmirror_l
    prim_tgate_s    prim_tgate    prim_tgate_l
    prim_nswitch    prim_nswitch_m  ota
} {
    test ring-$cell "guard rings of $cell are closed" -body {
        check ring $cell
    } -result {0 {ring: pass}}
}

test missing-layout {a cell that was never built fails} -body {
    lindex [check ring nocell] 0
} -result 1

cleanupTests
