#------------------------------------------------------------------------------
# check_ring.test    Tests of the guard-ring check
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases check]
source [file join $root check magfile.tcl]
source [file join $root check ring_core.tcl]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}

proc run_check {layout} {
    set status 0
    if {[catch {exec tclsh [file join $::root check run.tcl] ring $layout 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc case {name} {
    return [file join $::cases $name.mag]
}

#------------------------------------------------------------------------------
# Shapes
#------------------------------------------------------------------------------

# Four sides of a ring of class around x0 y0 x1 y1 (outer edge), width w.
# cut: side to leave a gap of size gap in (bottom, right or none).
proc ring {class x0 y0 x1 y1 w {cut none} {gap 40}} {
    set rects [list \
        [list $class $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $class $x0 [expr {$y0 + $w}] [expr {$x0 + $w}] [expr {$y1 - $w}]]]
    set middle [expr {($x0 + $x1) / 2}]
    if {$cut eq "bottom"} {
        lappend rects [list $class $x0 $y0 $middle [expr {$y0 + $w}]] \
                      [list $class [expr {$middle + $gap}] $y0 $x1 [expr {$y0 + $w}]]
    } else {
        lappend rects [list $class $x0 $y0 $x1 [expr {$y0 + $w}]]
    }
    set middle [expr {($y0 + $y1) / 2}]
    if {$cut eq "right"} {
        lappend rects [list $class [expr {$x1 - $w}] [expr {$y0 + $w}] $x1 $middle] \
                      [list $class [expr {$x1 - $w}] [expr {$middle + $gap}] $x1 [expr {$y1 - $w}]]
    } else {
        lappend rects [list $class [expr {$x1 - $w}] [expr {$y0 + $w}] $x1 [expr {$y1 - $w}]]
    }
    return $rects
}

# a p-tap ring with Metal1 on it around one device at dx dy
proc guarded {x0 y0 {tapcut none} {metalcut none}} {
    set x1 [expr {$x0 + 1000}]
    set y1 [expr {$y0 + 800}]
    return [concat [ring ptap $x0 $y0 $x1 $y1 60 $tapcut] \
        [ring metal1 [expr {$x0 + 10}] [expr {$y0 + 10}] [expr {$x1 - 10}] [expr {$y1 - 10}] 40 $metalcut] \
        [list [list device [expr {$x0 + 300}] [expr {$y0 + 300}] [expr {$x0 + 700}] [expr {$y0 + 500}]]]]
}

proc problems {result} {
    set out {}
    foreach ring [dict get $result rings] {lappend out [dict get $ring problems]}
    return $out
}

#------------------------------------------------------------------------------
# One ring
#------------------------------------------------------------------------------

test closed-1 {a closed ring around a device passes} {
    set result [check::ring::judge [guarded 0 0]]
    list [dict get $result verdict] [llength [dict get $result rings]] [dict get [lindex [dict get $result rings] 0] devices]
} {pass 1 1}

test cut-1 {a ring with one segment cut in both layers fails} {
    set result [check::ring::judge [guarded 0 0 right right]]
    list [dict get $result verdict] [llength [lindex [problems $result] 0]] \
        [string match "tap diffusion is open, 1 device shape reachable*" [lindex [problems $result] 0 0]]
} {fail 2 1}

test cut-2 {a gap of one database unit in the tap fails} {
    dict get [check::ring::judge [guarded 0 0 bottom none]] verdict
} fail

test cut-3 {a gap of one database unit in Metal1 only fails} {
    set rects [concat [ring ptap 0 0 1000 800 60] [ring metal1 10 10 990 790 40 bottom 1] \
        {{device 300 300 700 500}}]
    problems [check::ring::judge $rects]
} {{{Metal1 over the tap is open, 1 device shape reachable from outside (first at 300 300 700 500 dbu)}}}

# A gap narrower than one grid unit can only be one of zero width. Two
# Metal1 sides that share an edge are one loop; two that meet only at a
# corner are not connected in Magic, so the ring is open.
test gap-1 {Metal1 sides that abut are closed} {
    set rects [concat [ring ptap 0 0 1000 800 60] \
        {{metal1 10 10 500 50} {metal1 500 10 990 50} {metal1 10 750 990 790}
         {metal1 10 50 50 750} {metal1 950 50 990 750} {device 300 300 700 500}}]
    dict get [check::ring::judge $rects] verdict
} pass

test gap-2 {Metal1 sides that meet only at a corner are open, the tap being closed} {
    set rects [concat [ring ptap 0 0 1000 800 60] \
        {{metal1 10 10 950 50} {metal1 10 750 990 790} {metal1 10 50 50 750}
         {metal1 950 50 990 750} {device 300 300 700 500}}]
    problems [check::ring::judge $rects]
} {{{Metal1 over the tap is open, 1 device shape reachable from outside (first at 300 300 700 500 dbu)}}}

# Metal1 counts only over the tap, so the corner opens it too
test gap-3 {tap sides that meet only at a corner are open} {
    set rects {{ptap 0 0 940 60} {ptap 0 740 1000 800} {ptap 0 60 60 740} {ptap 940 60 1000 740}
               {device 300 300 700 500}}
    lappend rects {*}[ring metal1 10 10 990 790 40]
    set problems [lindex [problems [check::ring::judge $rects]] 0]
    list [llength $problems] [string match "tap diffusion is open*" [lindex $problems 0]] \
        [string match "Metal1 over the tap is open*" [lindex $problems 1]]
} {2 1 1}

test gap-4 {a gap of half a database unit cannot be drawn and fails} -body {
    check::ring::judge [concat [guarded 0 0] {{metal1 500.5 10 990 50}}]
} -returnCodes error -match glob -result {*not a whole database unit}

test metal-1 {a ring with no Metal1 fails} {
    set rects [concat [ring ptap 0 0 1000 800 60] {{device 300 300 700 500}}]
    lindex [problems [check::ring::judge $rects]] 0 0
} {no Metal1 over the tap}

test metal-2 {Metal1 beside the tap is not the ring's} {
    set rects [concat [ring ptap 0 0 1000 800 60] [ring metal1 100 100 900 700 40] {{device 300 300 700 500}}]
    lindex [problems [check::ring::judge $rects]] 0 0
} {no Metal1 over the tap}

test metal-3 {Metal1 in two pieces fails} {
    set rects [concat [ring ptap 0 0 1000 800 60] \
        {{metal1 10 10 990 50} {metal1 10 750 990 790} {device 300 300 700 500}}]
    lindex [problems [check::ring::judge $rects]] 0 0
} {Metal1 over the tap is in 2 pieces}

test empty-1 {a closed ring around no device passes} {
    dict get [check::ring::judge [concat [ring ptap 0 0 1000 800 60] [ring metal1 10 10 990 790 40]]] verdict
} pass

test empty-2 {a ring cut at all four corners fails though no piece holds a device} {
    set rects {{ptap 0 0 900 60} {ptap 0 740 900 800} {ptap 0 100 60 700} {ptap 940 100 1000 700}
               {metal1 10 10 890 50} {metal1 10 750 890 790} {metal1 10 110 50 690} {metal1 950 110 990 690}
               {device 300 300 700 500}}
    set result [check::ring::judge $rects]
    list [dict get $result verdict] [llength [dict get $result rings]]
} {fail 4}

test device-1 {a device that crosses the ring is reached} {
    set rects [concat [guarded 0 0] {{device 900 300 1200 500}}]
    string match "tap diffusion is open, 1 device shape*" [lindex [problems [check::ring::judge $rects]] 0 0]
} 1

#------------------------------------------------------------------------------
# Several rings
#------------------------------------------------------------------------------

test two-1 {two closed rings pass} {
    set result [check::ring::judge [concat [guarded 0 0] [guarded 1400 0]]]
    list [dict get $result verdict] [llength [dict get $result rings]]
} {pass 2}

test two-2 {the cut ring of two is named, listed last} {
    problems [check::ring::judge [concat [guarded 0 0] [guarded 1400 0 right right]]]
} {{} {{tap diffusion is open, 1 device shape reachable from outside (first at 1700 300 2100 500 dbu)} {Metal1 over the tap is open, 1 device shape reachable from outside (first at 1700 300 2100 500 dbu)}}}

test two-3 {the cut ring of two is named, listed first} {
    problems [check::ring::judge [concat [guarded 1400 0 right right] [guarded 0 0]]]
} {{} {{tap diffusion is open, 1 device shape reachable from outside (first at 1700 300 2100 500 dbu)} {Metal1 over the tap is open, 1 device shape reachable from outside (first at 1700 300 2100 500 dbu)}}}

test two-4 {a closed ring inside a cut ring does not close it} {
    set outer [concat [ring ptap -400 -400 1400 1200 60 right] [ring metal1 -390 -390 1390 1190 40 right]]
    set inner [string map {ptap ntap} [guarded 0 0]]
    set result [check::ring::judge [concat $outer $inner]]
    list [dict get $result verdict] [llength [lindex [problems $result] 0]] [lindex [problems $result] 1]
} {fail 2 {}}

test two-5 {nested closed rings pass} {
    set outer [concat [ring ptap -400 -400 1400 1200 60] [ring metal1 -390 -390 1390 1190 40]]
    set inner [string map {ptap ntap} [guarded 0 0]]
    dict get [check::ring::judge [concat $outer $inner]] verdict
} pass

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test input-1 {a layout with no tap fails} -body {
    check::ring::judge {{device 300 300 700 500} {metal1 0 0 100 100}}
} -returnCodes error -result {no guard ring: the layout holds no tap diffusion}

test input-2 {an unknown class fails} -body {
    check::ring::judge {{poly 0 0 10 10}}
} -returnCodes error -match glob -result {unknown class 'poly'*}

test input-3 {a rectangle list is read and judged} {
    dict get [check::ring::judge [check::mag::read_list [file join $cases ring_cut.rects]]] verdict
} fail

test input-4 {a .mag file with a rectangle outside a paint section fails} -body {
    check::mag::lint [file join $cases ring_stray.mag]
} -returnCodes error -match glob -result {*ring_stray.mag:5: rectangle outside a paint section}

#------------------------------------------------------------------------------
# Magic
#------------------------------------------------------------------------------

test magic-1 {a closed ring passes in Magic} {
    lassign [run_check [case ring_closed]] status output
    list $status $output
} {0 {ring: psub ring 1 at 0.000 0.000 5.000 4.000 um: closed, Metal1 closed, 3 device shapes inside
ring: pass}}

test magic-2 {a ring with one segment cut fails in Magic} {
    lassign [run_check [case ring_cut]] status output
    list $status [regexp -all {FAIL psub ring 1 [^:]*: (tap diffusion|Metal1 over the tap) is open} $output]
} {1 2}

test magic-3 {a Metal1 cut over a closed tap fails in Magic} {
    lassign [run_check [case ring_metal_cut]] status output
    list $status [regexp -all {is open} $output] [string match "*Metal1 over the tap is open*" $output]
} {1 1 1}

test magic-4 {Metal1 meeting only at a corner fails in Magic} {
    lassign [run_check [case ring_metal_corner]] status output
    list $status [regexp -all {is open} $output] [string match "*Metal1 over the tap is open*" $output]
} {1 1 1}

test magic-5 {two closed rings pass in Magic} {
    lassign [run_check [case ring_two]] status output
    list $status [regexp -all {: closed, Metal1 closed} $output]
} {0 2}

test magic-6 {the cut ring of two is named in Magic} {
    lassign [run_check [case ring_two_cut]] status output
    list $status [regexp -all {FAIL nwell ring 2 } $output] [regexp {psub ring 1 [^:]*: closed} $output]
} {1 2 1}

test magic-7 {a ring drawn around a subcell's device passes} {
    lassign [run_check [case ring_hier]] status output
    list $status [string match "*closed, Metal1 closed, 3 device shapes inside*" $output]
} {0 1}

test magic-8 {a layout with no ring fails} {
    lassign [run_check [case ring_none]] status output
    list $status $output
} {1 {ring: FAIL cannot run: no guard ring: the layout holds no tap diffusion}}

test magic-9 {a missing cell fails} {
    lassign [run_check [case ring_nothere]] status output
    list $status [string match "ring: FAIL cannot run: no layout *" $output]
} {1 1}

test magic-10 {a garbled line fails} {
    lassign [run_check [case ring_garbled]] status output
    list $status [string match "*ring_garbled.mag:7: unreadable line*" $output]
} {1 1}

test magic-11 {a file cut short fails} {
    lassign [run_check [case ring_cut_short]] status output
    list $status [string match "*cut short*" $output]
} {1 1}

test magic-12 {a layout of another tech fails} {
    lassign [run_check [case ring_nokit]] status output
    list $status [string match "*tech nokit*" $output]
} {1 1}

test magic-13 {an unknown layer fails} {
    lassign [run_check [case ring_unknown_layer]] status output
    list $status [string match "*unknown layer 'psubdif'*" $output]
} {1 1}

test magic-14 {the front end exits 0 on a pass and 1 on a failure} {
    set statuses {}
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    foreach name {ring_closed ring_cut ring_garbled} {
        set env(CHECK_MAG) [case $name]
        set status 0
        if {[catch {exec magic -dnull -noconsole -rcfile $rcfile \
                [file join $root check ring.tcl] </dev/null 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        lappend statuses $status
    }
    unset env(CHECK_MAG)
    set statuses
} {0 1 1}

#------------------------------------------------------------------------------
# Planted fault
#------------------------------------------------------------------------------

test fault-1 {ring_cut.patch fails the check on prim_psubring} -body {
    set copy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] check-ring-[pid]]
    file delete -force $copy
    file mkdir [file join $copy cells] [file join $copy tests]
    foreach item {Makefile lib check} {file copy [file join $root $item] $copy}
    file copy [file join $root cells prim_psubring] [file join $copy cells]
    file copy [file join $root tests faults] [file join $copy tests]

    set layout build/mag/prim_psubring.mag
    set statuses {}
    foreach step {clean patched} {
        if {$step eq "patched"} {
            exec patch -d $copy -p1 --batch --forward -i [file join $copy tests faults ring_cut.patch]
        }
        exec make -C $copy $layout 2>@1
        set status 0
        if {[catch {exec tclsh [file join $copy check run.tcl] ring [file join $copy $layout] 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        lappend statuses $status [regexp {is open} $output]
    }
    set statuses
} -cleanup {
    file delete -force $copy
} -result {0 0 1 1}

cleanupTests
