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

test input-8 {a unit in two groups fails} -body {
    check::centroid::judge {{A 0 0 100 100 A_1} {B 400 0 500 100 A_1}}
} -returnCodes error -result {unit A_1 is in groups A and B}

test input-9 {a rectangle with a stray field fails} -body {
    check::centroid::judge {{A 0 0 100 100 A_1 x} {B 400 0 500 100 B_2}}
} -returnCodes error -match glob -result {not a {group x0 y0 x1 y1 ?unit?} rectangle*}

test input-10 {an empty unit name fails} -body {
    check::centroid::judge {{A 0 0 100 100 {}} {B 0 0 100 100 B_2}}
} -returnCodes error -match glob -result {group A: empty unit name*}

#------------------------------------------------------------------------------
# Units of several shapes
#------------------------------------------------------------------------------

test shapes-1 {the shapes of one unit count as one unit} {
    set rects {{A 0 0 20 100 A_1} {A 80 0 100 100 A_1} {A 1000 0 1100 100 A_4}
               {B 400 0 500 100 B_2} {B 600 0 700 100 B_3}}
    set result [check::centroid::judge $rects]
    list [dict get $result groups A units] [dict get $result groups A area] \
        [format %.1f [dict get $result groups A x]]
} {2 14000 764.3}

#------------------------------------------------------------------------------
# Arrays
#------------------------------------------------------------------------------

test array-1 {two rows of matched groups pass as two arrays} {
    set rects [list [unit A 0 0] [unit B 200 0] [unit B 400 0] [unit A 600 0] \
        [unit AC 0 300] [unit BC 200 300] [unit BC 400 300] [unit AC 600 300]]
    set result [check::centroid::judge $rects]
    list [dict get $result verdict] [dict get $result groups AC array] \
        [lmap array [dict get $result arrays] {dict get $array groups}]
} {pass 2 {{A B} {AC BC}}}

test array-2 {groups whose extents only touch are two arrays and fail} {
    set result [check::centroid::judge [list [unit A 0 0] [unit A 100 0] [unit B 200 0] [unit B 300 0]]]
    list [dict get $result verdict] [dict get $result lone] [dict get $result offending]
} {fail {A B} {A B}}

test array-3 {groups whose extents overlap by one unit are one array} {
    set result [check::centroid::judge [list [unit A 0 0] [unit A 100 0] [unit B 199 0] [unit B 299 0]]]
    list [dict get $result lone] [lmap array [dict get $result arrays] {dict get $array groups}]
} {{} {{A B}}}

set matched [list [unit A 0 0] [unit B 200 0] [unit B 400 0] [unit A 600 0]]
set alone   [list [unit C 0 300] [unit C 600 300]]

test array-4 {a group alone is offending when it comes last} {
    set result [check::centroid::judge [concat $matched $alone]]
    list [dict get $result verdict] [dict get $result lone] [dict get $result offending]
} {fail C C}

test array-5 {a group alone is offending when it comes first} {
    set result [check::centroid::judge [concat $alone $matched]]
    list [dict get $result verdict] [dict get $result lone] [dict get $result offending]
} {fail C C}

set low  [list [unit A 0 0] [unit A 1000 0] [unit B 400 0] [unit B 604 0]]
set high [list [unit C 0 300] [unit C 1000 300] [unit D 400 300] [unit D 608 300] \
    [unit E 400 300] [unit E 600 300]]

test array-6 {each array names its own worst groups, the larger first} {
    set result [check::centroid::judge [concat $high $low]]
    list [dict get $result offending] [dict get $result largest] \
        [lmap array [dict get $result arrays] {dict get $array largest}]
} {{A B D} {C D 4.0} {{A B 2.0} {C D 4.0}}}

test array-7 {each array names its own worst groups, the larger last} {
    set swapped [string map {A C B D C A D B} [concat $high $low]]
    set result [check::centroid::judge $swapped]
    list [dict get $result offending] [dict get $result largest] \
        [lmap array [dict get $result arrays] {dict get $array largest}]
} {{B C D} {A B 4.0} {{A B 4.0} {C D 2.0}}}

test array-8 {groups linked through a third group are one array} {
    set rects [list [unit A 0 0] [unit A 100 0] [unit B 150 0] [unit B 250 0] [unit C 300 0] [unit C 400 0]]
    set result [check::centroid::judge $rects]
    list [dict get $result lone] [lmap array [dict get $result arrays] {dict get $array groups}]
} {{} {{A B C}}}

# Arrays are told apart by area alone. Here C and D belong to the array of
# A and B, and a fault has moved every C and D unit up by one row. The two
# rows still pass as two arrays.
test array-9 {groups of one array moved away together fail} {
    set rects [list [unit A 0 0] [unit B 200 0] [unit C 300 300] [unit D 400 300] \
        [unit D 600 300] [unit C 700 300] [unit B 800 0] [unit A 1000 0]]
    dict get [check::centroid::judge $rects] verdict
} fail

#------------------------------------------------------------------------------
# Placements
#------------------------------------------------------------------------------

test place-1 {the transforms of a cell are read in internal units} {
    check::mag::placements [case cc_rotated] {1 2}
} {{A_1 cc_offset 1 0 0 0 1 0} {B_2 cc_offset 0 -1 500 1 0 0} {B_3 cc_offset 0 -1 700 1 0 0} {A_4 cc_offset 1 0 1000 0 1 0}}

test place-2 {a device is moved with its instance in every orientation} {
    set moved {}
    foreach transform {{1 0 0 0 1 0} {-1 0 100 0 1 0} {1 0 0 0 -1 100} {-1 0 100 0 -1 100}
                       {0 -1 100 1 0 0} {0 1 0 -1 0 100} {0 1 0 1 0 0} {0 -1 100 -1 0 100}} {
        lappend moved [lrange [check::mag::transform {nmos 10 10 30 40} $transform] 1 end]
    }
    set moved
} {{10 10 30 40} {70 10 90 40} {10 60 30 90} {70 60 90 90} {60 10 90 30} {10 70 40 90} {10 10 40 30} {60 70 90 90}}

test place-3 {an instance without a transform fails} -body {
    check::mag::placements [case cc_no_transform] {1 2}
} -returnCodes error -match glob -result {*instance A_1 has no transform}

test place-4 {a scaled instance fails} -body {
    check::mag::placements [case cc_scaled] {1 2}
} -returnCodes error -match glob -result {*cc_scaled.mag:7: instance A_1 is scaled or not Manhattan}

test place-5 {a transform off the internal grid fails} -body {
    check::mag::placements [case cc_off_grid] {1 2}
} -returnCodes error -match glob -result {*cc_off_grid.mag:11: 'transform 1 0 601 0 1 0' is off the internal grid}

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

#------------------------------------------------------------------------------
# Device weighting
#------------------------------------------------------------------------------

# group line of the check's table: units, x and y
proc centroid_of {output group} {
    regexp -line "^centroid: $group +\\d+ +(\\d+) +(\\S+) +(\\S+)$" $output -> units x y
    return [list $units $x $y]
}

# The B units are mirrored and their gates sit 40 dbu higher than the A
# gates, while the instance boxes coincide.
test weight-1 {mirrored units with devices off their cell's centre fail} {
    lassign [run_check [case cc_mirrored]] status output
    list $status [string match "*FAIL*" $output]
} {1 1}

# Mirrored the other way, the B gates fall on the A gates while the B boxes
# lie 40 dbu lower.
test weight-2 {mirrored units are weighed at their devices} {
    lassign [run_check [case cc_mirrored_match]] status output
    list $status [centroid_of $output A] [centroid_of $output B]
} {0 {2 550.000 50.000} {2 550.000 50.000}}

# The B units are turned by 90 degrees. Their boxes share the A centroid and
# their devices lie 60 dbu to the right of it.
test weight-3 {rotated units with devices off their cell's centre fail} {
    lassign [run_check [case cc_rotated]] status output
    list $status [centroid_of $output B] [regexp {FAIL groups A and B differ by 60\.000 dbu} $output]
} {1 {2 580.000 20.000} 1}

test weight-4 {rotated units are weighed at their devices} {
    lassign [run_check [case cc_rotated_match]] status output
    list $status [centroid_of $output A] [centroid_of $output B]
} {0 {2 520.000 20.000} {2 520.000 20.000}}

test weight-5 {a device one cell down is weighed where it is placed} {
    lassign [run_check [case cc_nested]] status output
    list $status [centroid_of $output A] [centroid_of $output B]
} {0 {2 580.000 80.000} {2 580.000 80.000}}

test weight-6 {a unit without a device layer fails} {
    lassign [run_check [case cc_no_device]] status output
    list $status [string match "centroid: FAIL cannot run: unit B_2 (cc_bare) holds no device layer *" $output]
} {1 1}

test weight-7 {two stacked rows pass as two arrays} {
    lassign [run_check [case cc_two_rows]] status output
    list $status [regexp -all {largest offset (A to B|AC to BC): 0\.000 dbu} $output] \
        [lindex [centroid_of $output BC] 2]
} {0 2 350.000}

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
