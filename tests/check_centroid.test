#------------------------------------------------------------------------------
# check_centroid.test    Tests of the common-centroid check
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases check]
source [file join $root check magfile.tcl]
source [file join $root check centroid_core.tcl]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {set env(PDK_ROOT) /opt/pdk}

# status and output of the check on one layout
proc run_check {layout} {
    set status 0
    if {[catch {exec tclsh [file join $::root check run.tcl] centroid $layout 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc case {name} {
    return [file join $::cases $name.mag]
}

# a unit of size w by w at x y
proc unit {group x y {w 100}} {
    return [list $group $x $y [expr {$x + $w}] [expr {$y + $w}]]
}

#------------------------------------------------------------------------------
# Instance names
#------------------------------------------------------------------------------

test classify-1 {GROUP_INDEX is a unit of GROUP} {
    list [check::centroid::classify C1P_0 rc_cmim_w10_l10] \
         [check::centroid::classify C2N_11 rc_cmim_w10_l10] \
         [check::centroid::classify B_2 rc_pmos_w2_l0p5_nf2]
} {{unit C1P} {unit C2N} {unit B}}

test classify-2 {dummies, Magic's default names and other names are no units} {
    list [check::centroid::classify DUMMY_3 rc_cmim_w10_l10] \
         [check::centroid::classify rc_pmos_w2_l0p5_nf2_0 rc_pmos_w2_l0p5_nf2] \
         [check::centroid::classify C1P rc_cmim_w10_l10] \
         [check::centroid::classify C1P_x rc_cmim_w10_l10]
} {{dummy {}} {other {}} {other {}} {other {}}}

#------------------------------------------------------------------------------
# Limit
#------------------------------------------------------------------------------

test limit-1 {groups one database unit apart pass} {
    set result [check::centroid::judge [list [unit A 0 0] [unit A 1000 0] [unit B 400 0] [unit B 602 0]]]
    list [dict get $result verdict] [lindex [dict get $result largest] 2]
} {pass 1.0}

test limit-2 {groups two database units apart fail} {
    set result [check::centroid::judge [list [unit A 0 0] [unit A 1000 0] [unit B 400 0] [unit B 604 0]]]
    list [dict get $result verdict] [dict get $result failing]
} {fail {{A B 2.0}}}

test limit-3 {one unit along both axes is past the limit} {
    set result [check::centroid::judge [list [unit A 0 0] [unit A 1000 0] [unit B 400 2] [unit B 602 0]]]
    list [dict get $result verdict] [format %.4f [lindex [dict get $result largest] 2]]
} {fail 1.4142}

test limit-4 {a half unit apart passes exactly} {
    set result [check::centroid::judge [list [unit A 0 0] [unit A 1000 0] [unit B 400 0] [unit B 601 0]]]
    list [dict get $result verdict] [lindex [dict get $result largest] 2]
} {pass 0.5}

test limit-5 {a limit of zero fails a half unit} {
    dict get [check::centroid::judge [list [unit A 0 0] [unit A 1000 0] [unit B 400 0] [unit B 601 0]] 0] verdict
} fail

#------------------------------------------------------------------------------
# Area weighting
#------------------------------------------------------------------------------

# (4 * 100 + 1 * 1050) / 5
test area-1 {a unit four times larger weighs four times more} {
    set result [check::centroid::judge [list [unit A 0 0 200] [unit A 1000 0] [unit B 0 0 200] [unit B 1000 0]]]
    format %.1f [dict get $result groups A x]
} 290.0

test area-2 {groups of unequal size and count with one centroid pass} {
    set rects [list [unit A 0 0 200] [unit A 1000 0 200] \
        [unit B 300 0] [unit B 300 100] [unit B 800 0] [unit B 800 100]]
    set result [check::centroid::judge $rects]
    list [dict get $result verdict] [dict get $result groups A units] [dict get $result groups B units]
} {pass 2 4}

#------------------------------------------------------------------------------
# Worst group, in both orders
#------------------------------------------------------------------------------

set even  [list [unit A 0 0 200] [unit A 1000 0 200] [unit B 300 0] [unit B 300 100] [unit B 800 0] [unit B 800 100]]
set third [list [unit C 550 300] [unit C 550 -194]]

test order-1 {the offending group is found when it comes last} {
    set result [check::centroid::judge [concat $even $third]]
    list [dict get $result offending] [lrange [dict get $result largest] 0 1]
} {C {A C}}

test order-2 {the offending group is found when it comes first} {
    set result [check::centroid::judge [concat $third $even]]
    list [dict get $result offending] [lrange [dict get $result largest] 0 1]
} {C {A C}}

test order-3 {the offending group is found when its name sorts first} {
    set rects [string map {A Y B Z C A} [concat $third $even]]
    dict get [check::centroid::judge $rects] offending
} A

test order-4 {the largest offset is found in either order} {
    set rects [list [unit A 0 0] [unit B 0 2] [unit C 0 -5]]
    list [lrange [dict get [check::centroid::judge $rects] largest] 0 2] \
         [lrange [dict get [check::centroid::judge [lreverse $rects]] largest] 0 2]
} {{B C 7.0} {B C 7.0}}

test order-5 {unit order within a group does not matter} {
    set rects [list [unit A 0 0] [unit A 1000 0] [unit B 400 0] [unit B 604 0]]
    expr {[check::centroid::judge $rects] eq [check::centroid::judge [lreverse $rects]]}
} 1

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test input-1 {no group fails} -body {
    check::centroid::judge {}
} -returnCodes error -result {no device group in the array}

test input-2 {one group fails} -body {
    check::centroid::judge [list [unit A 0 0] [unit A 400 0]]
} -returnCodes error -match glob -result {only one device group (A)*}

test input-3 {a fraction of a database unit fails} -body {
    check::centroid::judge {{A 0 0 100 100} {B 0.5 0 100 100}}
} -returnCodes error -match glob -result {*not a whole database unit}

test input-4 {an empty rectangle fails} -body {
    check::centroid::judge {{A 0 0 100 100} {B 100 0 100 100}}
} -returnCodes error -match glob -result {group B: empty rectangle*}

test input-5 {a rectangle list is read} {
    check::mag::read_list [file join $cases cc_groups.rects]
} {{A 0 0 100 100} {A 1000 0 1100 100} {B 400 0 500 100} {B 604 0 704 100}}

test input-6 {a garbled rectangle list fails} -body {
    check::mag::read_list [file join $cases cc_garbled.rects]
} -returnCodes error -match glob -result {*cc_garbled.rects:3: *}

test input-7 {a missing rectangle list fails} -body {
    check::mag::read_list [file join $cases nothere.rects]
} -returnCodes error -match glob -result {no rectangle file *}

#------------------------------------------------------------------------------
# Magic
#------------------------------------------------------------------------------

test magic-1 {one database unit apart passes in Magic} {
    lassign [run_check [case cc_at_limit]] status output
    list $status [regexp {largest offset A to B: 1\.000 dbu} $output] [lindex [split $output \n] end]
} {0 1 {centroid: pass}}

test magic-2 {two database units apart fails in Magic} {
    lassign [run_check [case cc_past_limit]] status output
    list $status [regexp {FAIL groups A and B differ by 2\.000 dbu \(0\.0100 um\)} $output]
} {1 1}

test magic-3 {the offending group is named when its units come first} {
    lassign [run_check [case cc_unequal_first]] status output
    list $status [regexp -all {FAIL groups . and C differ by 3\.000} $output] \
        [lindex [split $output \n] end]
} {1 2 {centroid: FAIL offending group C}}

test magic-4 {the offending group is named when its units come last} {
    lassign [run_check [case cc_unequal_last]] status output
    list $status [regexp -all {FAIL groups . and C differ by 3\.000} $output] \
        [lindex [split $output \n] end]
} {1 2 {centroid: FAIL offending group C}}

test magic-5 {an array with no groups fails} {
    lassign [run_check [case cc_no_groups]] status output
    list $status $output
} {1 {centroid: FAIL cannot run: no array unit (GROUP_INDEX) among the 3 instances of cc_no_groups}}

test magic-6 {an array with one group fails} {
    lassign [run_check [case cc_one_group]] status output
    list $status [string match "*only one device group (A)*" $output]
} {1 1}

test magic-7 {a missing cell fails} {
    lassign [run_check [case cc_nothere]] status output
    list $status [string match "centroid: FAIL cannot run: no layout *" $output]
} {1 1}

test magic-8 {a missing unit cell fails} {
    lassign [run_check [case cc_missing_unit]] status output
    list $status [string match "*subcell cc_gone not found*" $output]
} {1 1}

test magic-9 {a garbled line fails} {
    lassign [run_check [case cc_garbled]] status output
    list $status [string match "*cc_garbled.mag:15: unreadable line*" $output]
} {1 1}

test magic-10 {a file cut short fails} {
    lassign [run_check [case cc_cut_short]] status output
    list $status [string match "*cut short*" $output]
} {1 1}

test magic-11 {a layout of another tech fails} {
    lassign [run_check [case cc_nokit]] status output
    list $status [string match "*tech nokit*" $output]
} {1 1}

# Magic's own exit status, without run.tcl
test magic-12 {the front end exits 0 on a pass and 1 on a failure} {
    set statuses {}
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    foreach name {cc_at_limit cc_past_limit cc_garbled} {
        set env(CHECK_MAG) [case $name]
        set status 0
        if {[catch {exec magic -dnull -noconsole -rcfile $rcfile \
                [file join $root check centroid.tcl] </dev/null 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        lappend statuses $status
    }
    unset env(CHECK_MAG)
    set statuses
} {0 1 1}

test magic-13 {a missing Magic fails} {
    set status 0
    if {[catch {exec env PATH=/usr/bin:/bin tclsh [file join $root check run.tcl] centroid \
            [case cc_at_limit] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match "centroid: FAIL cannot run: magic is not installed*" $output]
} {1 1}

test magic-14 {a missing Magic setup fails} {
    set status 0
    if {[catch {exec env PDK_ROOT=/nonexistent tclsh [file join $root check run.tcl] centroid \
            [case cc_at_limit] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match "centroid: FAIL cannot run: no Magic setup *" $output]
} {1 1}

# The check weighs each instance's bounding box. Here the B units are
# mirrored and their gates sit 40 dbu higher than the A gates, while the
# boxes still coincide: the check passes where it should fail.
test weight-1 {mirrored units with devices off their cell's centre fail} {
    lassign [run_check [case cc_mirrored]] status output
    list $status [string match "*FAIL*" $output]
} {1 1}

#------------------------------------------------------------------------------
# Planted fault
#------------------------------------------------------------------------------

# The library, the check and the cell are copied, built clean, patched and
# built again.
test fault-1 {centroid_move.patch fails the check on caparray} -body {
    set copy [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] check-centroid-[pid]]
    file delete -force $copy
    file mkdir [file join $copy cells] [file join $copy tests]
    foreach item {Makefile lib check} {file copy [file join $root $item] $copy}
    file copy [file join $root cells caparray] [file join $copy cells]
    file copy [file join $root tests faults] [file join $copy tests]

    set layout build/mag/caparray.mag
    set statuses {}
    foreach step {clean patched} {
        if {$step eq "patched"} {
            exec patch -d $copy -p1 --batch --forward -i [file join $copy tests faults centroid_move.patch]
        }
        exec make -C $copy $layout 2>@1
        set status 0
        if {[catch {exec tclsh [file join $copy check run.tcl] centroid [file join $copy $layout] 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        lappend statuses $status [regexp {differ by} $output] [regexp -line {offending group C1P$} $output]
    }
    set statuses
} -cleanup {
    file delete -force $copy
} -result {0 0 0 1 1 1}

cleanupTests
