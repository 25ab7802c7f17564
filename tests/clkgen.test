#------------------------------------------------------------------------------
# clkgen.test    Clock generator bench, gate library arguments
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases clkgen]
source [file join $root benches clkgen_lib.tcl]
lappend auto_path [file join $root lib]
package require rivetcells

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary clkgen_test.[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

#------------------------------------------------------------------------------
# Synthetic waveforms
#------------------------------------------------------------------------------

# Waves from transitions: spec maps each net to its first level (0 or 1)
# and then pairs of 50 % time and new level, each a linear ramp of ramp s.
proc synth {spec {ramp 0.25e-9} {stop 100e-9} {vdd 1.2}} {
    set corners [dict create]
    set all [list 0.0 $stop]
    dict for {net items} $spec {
        set level [lindex $items 0]
        set points [list 0.0 [expr {$level * $vdd}]]
        foreach {t next} [lrange $items 1 end] {
            lappend points [expr {$t - $ramp/2}] [expr {$level * $vdd}] \
                           [expr {$t + $ramp/2}] [expr {$next * $vdd}]
            lappend all [expr {$t - $ramp/2}] [expr {$t + $ramp/2}]
            set level $next
        }
        lappend points $stop [expr {$level * $vdd}]
        dict set corners $net $points
    }
    set times [lsort -real -unique $all]
    set waves [dict create time $times]
    dict for {net points} $corners {
        set ts {}
        set vs {}
        foreach {t v} $points { lappend ts $t; lappend vs $v }
        dict set waves $net [lmap t $times {clkbench::value_at $ts $vs $t}]
    }
    return $waves
}

# Waves of a stand-in's PWL sources, with the bench's own code sources
proc standin_waves {path {vdd 1.2}} {
    set corners [dict create]
    set all {}
    foreach line [split [benchlib::readfile $path] \n] {
        if {![regexp {^v(\S+) \S+ vss pwl\((.*)\)$} $line -> net body]} continue
        set points {}
        foreach {t v} $body {
            set t [expr {[string trimright $t n] * 1e-9}]
            lappend points $t $v
            lappend all $t
        }
        dict set corners $net $points
    }
    set times [clkbench::timeline 50e6]
    foreach {bit net} {0 dacp 1 dacn} {
        regexp {pwl\((.*)\)} [clkbench::code_pwl $bit [dict get $times sets]] -> body
        set points [string map [list "{vdd}" $vdd] $body]
        dict set corners $net $points
        foreach {t v} $points { lappend all $t }
    }
    set stop [dict get $times stop]
    lappend all $stop
    set grid {}
    for {set t 0.0} {$t < $stop} {set t [expr {$t + 0.05e-9}]} { lappend grid $t }
    set times [lsort -real -unique [concat $all $grid]]
    set waves [dict create time $times]
    dict for {net points} $corners {
        lappend points $stop [lindex $points end]
        set ts {}
        set vs {}
        foreach {t v} $points { lappend ts $t; lappend vs $v }
        dict set waves $net [lmap t $times {clkbench::value_at $ts $vs $t}]
    }
    return $waves
}

#------------------------------------------------------------------------------
# Bench runs
#------------------------------------------------------------------------------

# The kit's start-up file and a tt header as signoff writes them
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $scratch
set handle [open [file join $scratch .spiceinit] a]
puts $handle "set num_threads=1"
close $handle
set header [file join $scratch header.spice]
benchlib::writefile $header [join [list \
    ".lib $models/cornerMOSlv.lib mos_tt" \
    ".temp 27" \
    ".param vdd=1.2" ""] \n]

# Runs the bench in a folder of its own: {status output figures}
proc bench {netlist {fclk 50e6}} {
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    set script [file join $::root benches clkgen.tcl]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_HEADER=$::header SIGNOFF_NETLIST=$netlist \
        SIGNOFF_VDD=1.2 SIGNOFF_FCLK=$fclk SIGNOFF_CORNER=tt SPICE_USERINIT_DIR=$::scratch \
        [info nameofexecutable] $script 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} { dict set figures $figure $value }
    }
    return [list $status $output $figures]
}

#------------------------------------------------------------------------------
# Crossings and waveform files
#------------------------------------------------------------------------------

test crossings-both {rising and falling crossings, linear between points} -body {
    clkbench::crossings {0 1 2 3} {0 1 1 0} 0.25
} -result {{0.25 rise} {2.75 fall}}

test crossings-at-level {a point on the level counts as above it} -body {
    clkbench::crossings {0 1 2 3} {0 0.5 1 0.5} 0.5
} -result {{1.0 rise}}

test crossings-length {times and values of unequal length fail} -body {
    clkbench::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*differ in length*}

test value-between {a value between points is interpolated} -body {
    clkbench::value_at {0 1 2} {0 1.2 0} 1.5
} -result 0.6

test value-outside {a time past the waveform fails} -body {
    clkbench::value_at {0 1 2} {0 1.2 0} 2.5
} -returnCodes error -match glob -result {*outside the waveform*}

test waves-good {a wrdata file reads into nets} -body {
    set waves [clkbench::read_waves [file join $cases waves_good.out]]
    list [dict keys $waves] [lindex [dict get $waves p1] 1]
} -result {{time clk p1} 6.0000000e-01}

test waves-missing {a missing file fails} -body {
    clkbench::read_waves [file join $cases waves_none.out]
} -returnCodes error -match glob -result {no waveform file*}

test waves-garbled {a value that is no number fails} -body {
    clkbench::read_waves [file join $cases waves_garbled.out]
} -returnCodes error -match glob -result {*p1 is not a number*}

test waves-short {a line with a value missing fails} -body {
    clkbench::read_waves [file join $cases waves_short.out]
} -returnCodes error -match glob -result {*has 2 values, not 3*}

test waves-header {a header entry that is no node voltage fails} -body {
    clkbench::read_waves [file join $cases waves_header.out]
} -returnCodes error -match glob -result {*not a node voltage*}

test waves-backwards {time that does not rise fails} -body {
    clkbench::read_waves [file join $cases waves_backwards.out]
} -returnCodes error -match glob -result {*does not rise*}

test waves-empty {a header without data fails} -body {
    clkbench::read_waves [file join $cases waves_empty.out]
} -returnCodes error -match glob -result {*holds no waveform*}

test wave-absent {a net the file lacks fails} -body {
    clkbench::wave [clkbench::read_waves [file join $cases waves_good.out]] p2
} -returnCodes error -match glob -result {no waveform of p2}

#------------------------------------------------------------------------------
# Turn-on and turn-off
#------------------------------------------------------------------------------

# The gate and its complement cross vdd/2 0.2 ns apart, in either order
test off-complement-later {turn-off ends when the later half, the complement, crosses} -body {
    set waves [synth {p1 {1 10e-9 0} p1b {0 10.2e-9 1}}]
    lmap t [clkbench::switching $waves {p1 p1b} 1.2 off 9e-9 12e-9] {format %.3e $t}
} -result {1.000e-08 1.020e-08}

test off-gate-later {turn-off ends when the later half, the gate, crosses} -body {
    set waves [synth {p1 {1 10.2e-9 0} p1b {0 10e-9 1}}]
    lmap t [clkbench::switching $waves {p1 p1b} 1.2 off 9e-9 12e-9] {format %.3e $t}
} -result {1.000e-08 1.020e-08}

test on-both-orders {turn-on starts with the earlier half in either order} -body {
    set first [synth {p2 {0 10e-9 1} p2b {1 10.2e-9 0}}]
    set second [synth {p2 {0 10.2e-9 1} p2b {1 10e-9 0}}]
    list [format %.3e [lindex [clkbench::switching $first {p2 p2b} 1.2 on 9e-9 12e-9] 0]] \
         [format %.3e [lindex [clkbench::switching $second {p2 p2b} 1.2 on 9e-9 12e-9] 0]]
} -result {1.000e-08 1.000e-08}

test switching-none {a pair that does not switch gives nothing} -body {
    clkbench::switching [synth {rp {0} rpb {1}}] {rp rpb} 1.2 on 9e-9 12e-9
} -result {}

test switching-half {a pair of which one half switches fails} -body {
    clkbench::switching [synth {rp {0 10e-9 1} rpb {1}}] {rp rpb} 1.2 on 9e-9 12e-9
} -returnCodes error -match glob -result {only one half of rp/rpb turns on*}

test switching-glitch {two crossings of one direction in a window fail} -body {
    clkbench::switching [synth {phi1 {1 10e-9 0 10.5e-9 1 11e-9 0}} 0.1e-9] {phi1 {}} 1.2 off 9e-9 12e-9
} -returnCodes error -match glob -result {phi1 crosses * (fall) 2 times*}

test latest-both-orders {the latest turn-off is found first or last} -body {
    list [clkbench::latest {a {1 3} b {1 2}}] [clkbench::latest {b {1 2} a {1 3}}]
} -result {{a 3} {a 3}}

test earliest-both-orders {the earliest turn-on is found first or last} -body {
    list [clkbench::earliest {a {1 3} b {2 2}}] [clkbench::earliest {b {2 2} a {1 3}}]
} -result {{a 1} {a 1}}

test latest-empty {nothing to choose from fails} -body {
    clkbench::latest {}
} -returnCodes error -match glob -result {no gate*}

#------------------------------------------------------------------------------
# Non-overlap and early lead
#------------------------------------------------------------------------------

# One clock fall at 10 ns: phase 1 off, phase 2 on with rp selected
proc fall_spec {args} {
    set spec [dict create \
        p1e {1 10.30e-9 0} p1eb {0 10.32e-9 1} p1 {1 10.60e-9 0} p1b {0 10.62e-9 1} \
        phi1 {1 10.70e-9 0} p2e {0 11.10e-9 1} p2eb {1 11.12e-9 0} \
        rp {0 11.30e-9 1} rpb {1 11.32e-9 0} rm {0} rmb {1} r0 {0} r0b {1} \
        p2 {0 11.34e-9 1} p2b {1 11.36e-9 0} phi2 {0 11.40e-9 1}]
    return [dict merge $spec $args]
}

test gap-hand {the gap runs from phi1 off to p2e on} -body {
    lassign [clkbench::nonoverlap [synth [fall_spec]] 1 2 1.2 9e-9 19e-9] gap off on
    list [format %.3f [expr {$gap*1e9}]] $off $on
} -result {0.400 phi1 p2e}

test gap-off-last {the last gate off is taken when it is not the copy} -body {
    lassign [clkbench::nonoverlap [synth [fall_spec p1b {0 10.80e-9 1}]] 1 2 1.2 9e-9 19e-9] gap off on
    list [format %.3f [expr {$gap*1e9}]] $off $on
} -result {0.300 p1 p2e}

test gap-on-first {the first gate on is taken when it is a decoded one} -body {
    lassign [clkbench::nonoverlap [synth [fall_spec rp {0 11.00e-9 1}]] 1 2 1.2 9e-9 19e-9] gap off on
    list [format %.3f [expr {$gap*1e9}]] $off $on
} -result {0.300 phi1 rp}

test gap-negative {overlapping phases give a negative gap} -body {
    lassign [clkbench::nonoverlap [synth [fall_spec p2e {0 10.50e-9 1} p2eb {1 10.52e-9 0}]] 1 2 1.2 9e-9 19e-9] gap
    format %.3f [expr {$gap*1e9}]
} -result -0.200

test gap-missing-gate {a phase gate that never switches fails} -body {
    clkbench::nonoverlap [synth [fall_spec phi1 {1}]] 1 2 1.2 9e-9 19e-9
} -returnCodes error -match glob -result {phi1 does not turn off*}

test lead-hand {the lead runs from p1eb off to p1 starting off} -body {
    lassign [clkbench::early_lead [synth [fall_spec]] 1 1.2 9e-9 19e-9] lead early main
    list [format %.3f [expr {$lead*1e9}]] $early $main
} -result {0.280 p1e p1}

test lead-main-first {the lead ends at the first half of the main pair} -body {
    lassign [clkbench::early_lead [synth [fall_spec p1 {1 10.70e-9 0} p1b {0 10.50e-9 1}]] 1 1.2 9e-9 19e-9] lead
    format %.3f [expr {$lead*1e9}]
} -result 0.180

# Phase 2 ends at 30 ns with rp and p2 in either order
proc rise_spec {rp p2} {
    return [dict create p2e {1 30.30e-9 0} p2eb {0 30.32e-9 1} \
        rp [list 1 $rp 0] rpb [list 0 [expr {$rp + 0.02e-9}] 1] rm {0} rmb {1} r0 {0} r0b {1} \
        p2 [list 1 $p2 0] p2b [list 0 [expr {$p2 + 0.02e-9}] 1] phi2 {1 30.70e-9 0}]
}

test lead-decoded-first {the lead of phase 2 ends at rp when rp turns off first} -body {
    lassign [clkbench::early_lead [synth [rise_spec 30.60e-9 30.64e-9]] 2 1.2 29e-9 39e-9] lead early main
    list [format %.3f [expr {$lead*1e9}]] $main
} -result {0.280 rp}

test lead-p2-first {the lead of phase 2 ends at p2 when p2 turns off first} -body {
    lassign [clkbench::early_lead [synth [rise_spec 30.64e-9 30.60e-9]] 2 1.2 29e-9 39e-9] lead early main
    list [format %.3f [expr {$lead*1e9}]] $main
} -result {0.280 p2}

#------------------------------------------------------------------------------
# Edges
#------------------------------------------------------------------------------

test edge-hand {a linear 0.25 ns ramp has a 10-90 % edge of 0.2 ns} -body {
    lassign [lindex [clkbench::edges [synth {p1 {0 10e-9 1}}] p1 1.2 5e-9 20e-9] 0] t direction edge
    list [format %.3e $t] $direction [format %.3f [expr {$edge*1e9}]]
} -result {1.000e-08 rise 0.200}

test edge-fall {a falling ramp of 0.5 ns has a 10-90 % edge of 0.4 ns} -body {
    lassign [lindex [clkbench::edges [synth {p1 {1 10e-9 0}} 0.5e-9] p1 1.2 5e-9 20e-9] 0] t direction edge
    list $direction [format %.3f [expr {$edge*1e9}]]
} -result {fall 0.400}

test edge-short {an edge that stops short of 90 % fails} -body {
    set waves [dict create time {0 9e-9 11e-9 20e-9} p1 {0 0 1.0 1.0}]
    clkbench::edges $waves p1 1.2 5e-9 20e-9
} -returnCodes error -match glob -result {*does not swing from 10 % to 90 %*}

#------------------------------------------------------------------------------
# Decoder
#------------------------------------------------------------------------------

test asserted-gate {a gate just past vdd/2 is asserted, just short of it not} -body {
    list [clkbench::asserted 0.601 1.2 1.2] [clkbench::asserted 0.599 1.2 1.2]
} -result {1 0}

test asserted-complement {a complement just short of vdd/2 is asserted, just past it not} -body {
    list [clkbench::asserted 0 0.599 1.2] [clkbench::asserted 0 0.601 1.2]
} -result {1 0}

test asserted-copy {a gate without complement is read alone} -body {
    list [clkbench::asserted 0.7 {} 1.2] [clkbench::asserted 0.5 {} 1.2]
} -result {1 0}

test table-codes {the four codes select their gates, 11 selecting r0} -body {
    lmap code {{0 0} {1 0} {0 1} {1 1}} {clkbench::selected {*}$code}
} -result {r0 rp rm r0}

test table-garbled {a code that is not two bits fails} -body {
    clkbench::selected 1 2
} -returnCodes error -match glob -result {code 1 2 is not two bits}

set times [clkbench::timeline 50e6]

test decode-good {the hand stand-in decodes every code without fault} -body {
    set check [clkbench::decode_check [standin_waves [file join $cases standin_good.spice]] 1.2 \
        [dict get $times start] [dict get $times stop]]
    list [dict get $check faults] [dict get $check codes]
} -result {0 {{1 0} {0 1} {1 1} {0 0}}}

test decode-11 {the code 11 read as +1 is one fault} -body {
    set check [clkbench::decode_check [standin_waves [file join $cases standin_decode_11.spice]] 1.2 \
        [dict get $times start] [dict get $times stop]]
    list [dict get $check faults] [lrange [lindex [dict get $check phases] 0] 1 end]
} -result {1 {{1 1} r0 rp}}

test decode-two {two decoded gates at once count at every instant and in the phase} -body {
    set check [clkbench::decode_check [standin_waves [file join $cases standin_two.spice]] 1.2 \
        [dict get $times start] [dict get $times stop]]
    list [expr {[llength [dict get $check instants]] > 10}] [llength [dict get $check phases]] \
         [lindex [dict get $check instants] 0 1]
} -result {1 1 {rp r0}}

test decode-phase1 {a decoded gate on in phase 1 counts} -body {
    set check [clkbench::decode_check [standin_waves [file join $cases standin_phase1.spice]] 1.2 \
        [dict get $times start] [dict get $times stop]]
    set item [lindex [dict get $check instants] 0]
    list [expr {[dict get $check faults] > 0}] [lindex $item 1] [lindex $item 2] [llength [dict get $check phases]]
} -result {1 r0 1 0}

test decode-no-phase {a window without a whole phase 2 fails} -body {
    clkbench::decode_check [standin_waves [file join $cases standin_good.spice]] 1.2 16e-9 20e-9
} -returnCodes error -match glob -result {no whole phase 2*}

#------------------------------------------------------------------------------
# Figures and the ngspice cross-check
#------------------------------------------------------------------------------

set good [standin_waves [file join $cases standin_good.spice]]

# The second falling half-way crossing of a net, as ngspice counts them
proc second {waves net direction} {
    set found {}
    foreach item [clkbench::crossings [dict get $waves time] [dict get $waves $net] 0.6] {
        if {[lindex $item 1] eq $direction} { lappend found [lindex $item 0] }
    }
    return [lindex $found 1]
}

proc log_text {shift} {
    global good
    return "idd = -1.0e-04\ncheck_p1_fall = [expr {[second $good p1 fall] + $shift}]\ncheck_p2e_rise = [second $good p2e rise]\n"
}

test figures-hand {figures of the hand stand-in equal the hand values} -body {
    set figures [clkbench::figures $good [log_text 0] 1.2 50e6]
    lmap name {nonoverlap_min_ns nonoverlap_max_ns nonoverlap_12_ns nonoverlap_21_ns early_lead_min_ns edge_max_ns idd_ma decode_faults} {
        format %.4f [dict get $figures $name]
    }
} -result {0.3500 0.4000 0.3500 0.4000 0.2800 0.4000 0.1000 0.0000}

test check-inside {a crossing 0.9 ps from ngspice's passes} -body {
    dict get [clkbench::figures $good [log_text 0.9e-12] 1.2 50e6] decode_faults
} -result 0

test check-past {a crossing 1.1 ps from ngspice's fails} -body {
    clkbench::figures $good [log_text 1.1e-12] 1.2 50e6
} -returnCodes error -match glob -result {p1 fall crossing read as * ngspice gives *}

test check-missing {a log without ngspice's crossing fails} -body {
    clkbench::figures $good "idd = -1.0e-04\n" 1.2 50e6
} -returnCodes error -match glob -result {log has no value for check_p1_fall}

test timeline-hand {at 50 MHz the rises are 20 ns apart from 5 ns} -body {
    lmap t [dict get $times rises] {format %.1f [expr {$t*1e9}]}
} -result {5.0 25.0 45.0 65.0 85.0}

test timeline-garbled {a clock that is not a positive number fails} -body {
    list [catch {clkbench::timeline 0}] [catch {clkbench::timeline fast}]
} -result {1 1}

test loads-count {p1 carries two gates, the CMFB switch and wiring} -body {
    llength [regexp -all -inline -line {^\S+_p1_\d+ } [clkbench::load_cards]]
} -result 4

test loads-wells {the input and code-0 PMOS loads sit on vmid, the reference ones on vdd} -body {
    set cards [clkbench::load_cards]
    lmap net {p1b r0b rpb rmb} {
        lindex [regexp -inline -line "^xl_${net}_0 \\S+ \\S+ \\S+ (\\S+) " $cards] 1
    }
} -result {vmid vmid vdd vdd}

#------------------------------------------------------------------------------
# Bench on behavioural stand-ins
#------------------------------------------------------------------------------

# Hand check: the stand-in's edges are placed so that the gaps are 0.40 ns
# and one of 0.35 ns, the early lead 0.28 ns, one edge 0.4 ns and the rest
# 0.2 ns, and a 12 kohm supply load draws 0.1 mA.
test bench-hand {the bench reads the hand values of the stand-in} -body {
    lassign [bench [file join $cases standin_good.spice]] status output figures
    if {$status} { error $output }
    set result {}
    foreach {name value} {nonoverlap_min_ns 0.35 nonoverlap_max_ns 0.40 nonoverlap_12_ns 0.35
                          nonoverlap_21_ns 0.40 early_lead_min_ns 0.28 edge_max_ns 0.40} {
        lappend result [near [dict get $figures $name] $value 1e-3]
    }
    lappend result [near [dict get $figures idd_ma] 0.1 1e-4] [dict get $figures decode_faults]
} -result {1 1 1 1 1 1 1 0}

test bench-decode-11 {the code 11 read as +1 is a decoder fault} -body {
    lassign [bench [file join $cases standin_decode_11.spice]] status output figures
    if {$status} { error $output }
    list [dict get $figures decode_faults] [regexp {code 1 1 selects r0, asserted: rp} $output]
} -result {1 1}

test bench-overlap {phi2 falling 0.1 ns after p1e rises reads -0.1 ns} -body {
    lassign [bench [file join $cases standin_overlap.spice]] status output figures
    if {$status} { error $output }
    near [dict get $figures nonoverlap_min_ns] -0.10 1e-3
} -result 1

test bench-swapped {a gate exchanged with its complement fails} -body {
    lassign [bench [file join $cases standin_swapped.spice]] status output
    list $status [regexp {p1 does not turn (on|off)} $output]
} -result {1 1}

test bench-pin {a cell without an output pin fails} -body {
    lassign [bench [file join $cases standin_nopin.spice]] status output
    list $status [regexp {clkgen has no pin phi2} $output]
} -result {1 1}

test bench-missing {a missing netlist fails} -body {
    lassign [bench [file join $scratch nothere.spice]] status output
    list $status [regexp {couldn't open} $output]
} -result {1 1}

test bench-clock {a clock that is no number fails} -body {
    lassign [bench [file join $cases standin_good.spice] fast] status output
    list $status [regexp {not a positive number: fast} $output]
} -result {1 1}

#------------------------------------------------------------------------------
# Gate library arguments
#------------------------------------------------------------------------------

test gate-kind {an unknown gate kind fails} -body {
    rivetcells::gate xor2
} -returnCodes error -match glob -result {*kind is one of*not xor2}

test gate-fingers {a finger count of zero fails} -body {
    rivetcells::gate inv -nfn 0
} -returnCodes error -match glob -result {*-nfn must be a positive integer, not 0}

test gate-from-missing {a gate missing from the table fails and names the cell} -body {
    rivetcells::gate_from {a {kind inv nfn 1 nfp 1}} {wn 1.0 wp 2.0 l 0.13} b clkgen
} -returnCodes error -result {clkgen layout: no gate b in sizes.tcl}

test gate-from-entry {the entry's finger count reaches the gate} -body {
    rivetcells::gate_from {a {kind inv nfn 0 nfp 1}} {wn 1.0 wp 2.0 l 0.13} a clkgen
} -returnCodes error -match glob -result {*-nfn must be a positive integer, not 0}

test gate-from-default {a value the entry lacks comes from the default} -body {
    rivetcells::gate_from {a {kind inv nfn 1}} {nfp 0 wn 1.0 wp 2.0 l 0.13} a clkgen
} -returnCodes error -match glob -result {*-nfp must be a positive integer, not 0}

test route-supply {a supply pin handed to the router fails} -body {
    rivetcells::logic_route [list [dict create pins {{vss 1.0 2.0 2.0 m1}} lo 0 hi 4]] {} {0 10}
} -returnCodes error -match glob -result {*supply vss is tied by the rails*}

test route-lone-pin {a net with one pin that is no port fails} -body {
    rivetcells::logic_route [list [dict create pins {{a 1.0 2.0 2.0 m1}} lo 0 hi 4]] {} {0 10}
} -returnCodes error -match glob -result {*net a has one pin and is no port}

test route-port-pin {a port without a pin fails} -body {
    rivetcells::logic_route [list [dict create pins {{a 1.0 2.0 2.0 m1} {a 3.0 2.0 2.0 m1}} lo 0 hi 4]] {b right} {0 10}
} -returnCodes error -match glob -result {*port b has no pin}

file delete -force $scratch
cleanupTests
