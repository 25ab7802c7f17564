#------------------------------------------------------------------------------
# lib_geom.test    Layout library geometry without Magic
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require rivetcells

#------------------------------------------------------------------------------
# Rectangles
#------------------------------------------------------------------------------

test snap-1 {snap to 5 nm, no float noise} {
    list [rivetcells::snap 0.1234] [rivetcells::snap -0.0001] [rivetcells::snap 1.0026]
} {0.125 0.000 1.005}

test rect-1 {r normalises corners} {
    rivetcells::r 1 2 0 -1
} {0.000 -1.000 1.000 2.000}

test rect-2 {move, grow, union, centre} {
    set a [rivetcells::rmove {0 0 1 1} 0.5 -0.5]
    list $a [rivetcells::rgrow $a 0.1] [rivetcells::runion $a {2 2 3 3}] [rivetcells::rcenter $a]
} {{0.500 -0.500 1.500 0.500} {0.400 -0.600 1.600 0.600} {0.500 -0.500 3.000 3.000} {1.000 0.000}}

test minarea-1 {a Metal2 pad grows along x to 0.144 um2} {
    set rc [rivetcells::minarea {0 0 0.2 0.2} 0.144 x]
    expr {[rivetcells::rwidth $rc] * [rivetcells::rheight $rc] >= 0.144}
} 1

test minarea-2 {large enough rectangles are unchanged} {
    rivetcells::minarea {0 0 1 1} 0.144 x
} {0.000 0.000 1.000 1.000}

#------------------------------------------------------------------------------
# Terminals
#------------------------------------------------------------------------------

test terms-1 {tmove, tmerge, trename, tbbox} {
    set t [dict create G {{m1 0 0 1 1}} S {{m1 0 -2 1 -1}}]
    set m [rivetcells::tmove $t 1 1]
    set u [rivetcells::tmerge $m [dict create G {{m2 5 5 6 6}}]]
    list [dict get $m G] [llength [dict get $u G]] \
        [dict keys [rivetcells::trename $t {G IN} x_]] [rivetcells::tbbox $t]
} {{{m1 1.000 1.000 2.000 2.000}} 2 {IN x_S} {0.000 -2.000 1.000 1.000}}

#------------------------------------------------------------------------------
# MOS units
#------------------------------------------------------------------------------

test mos-1 {column pitch l+0.38, sources on even columns at the ends} {
    set g [rivetcells::mos_geom 2.0 0.5 2 0 0.26]
    list [dict get $g p] [dict get $g cols]
} {0.880 {-0.880 0.000 0.880}}

test mos-2 {drain and gate drops on different Metal3 tracks (>= 0.41 um)} {
    set bad {}
    foreach nf {1 2 3 4 6} l {0.13 0.5 0.13 1.0 0.2} {
        set g [rivetcells::mos_geom 1.0 $l $nf 0 0.26]
        set xd [lindex [dict get $g drops D] 0]
        set xg [lindex [dict get $g drops G] 0]
        if {abs($xd - $xg) < 0.41} {lappend bad $nf}
    }
    set bad
} {}

test mos-3 {gate strap clears the diffusion columns by the Metal1 space} {
    set g [rivetcells::mos_geom 1.0 0.13 2 0 0.26]
    set top [lindex [dict get $g colrects] 0 3]
    set bot [lindex [dict get $g strap] 1]
    expr {$bot - $top >= 0.18 - 1e-9}
} 1

test mos-4 {the drain rail meets the Metal2 area rule for one finger} {
    set g [rivetcells::mos_geom 0.5 0.13 1 0 0.26]
    set d [dict get $g drail]
    expr {[rivetcells::rwidth $d] * [rivetcells::rheight $d] >= 0.144}
} 1

test mos-5 {a dummy has one rail and side links, no drain rail} {
    set g [rivetcells::mos_geom 1.0 0.5 1 1 0.26]
    list [dict exists $g drail] [llength [dict get $g links]]
} {0 2}

#------------------------------------------------------------------------------
# Guard rings
#------------------------------------------------------------------------------

test ring-1 {ring centre line leaves margin plus half the tap} {
    rivetcells::ring_centre {0 0 4 2} 0.5
} {-0.650 -0.650 4.650 2.650}

test ring-2 {the four Metal1 sides form a closed loop} {
    set s [rivetcells::ring_sides {0 0 4 2}]
    set ok 1
    foreach a [lrange $s 0 1] {
        foreach b [lrange $s 2 3] {
            if {![rivetcells::rtouch [rivetcells::trect $a] [rivetcells::trect $b]]} {set ok 0}
        }
    }
    set ok
} 1

#------------------------------------------------------------------------------
# Tracks and options
#------------------------------------------------------------------------------

test far-1 {far_col picks the free track, and refuses a crowded one} {
    list [rivetcells::far_col {-0.88 0.88} {0.0 -0.88}] \
        [catch {rivetcells::far_col {0.1} {0.0}}]
} {0.88 1}

test opts-1 {unknown options are refused} {
    catch {rivetcells::opts x {-w 1} {-q 2}} msg
    string match "*unknown option -q*" $msg
} 1

cleanupTests
