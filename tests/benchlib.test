#------------------------------------------------------------------------------
# benchlib.test    Bench library: loop break, Tian, loop figures
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches benchlib.tcl]
set mirror [benchlib::readfile [file join $here cases benchlib mirror.spice]]

#------------------------------------------------------------------------------
# Loop break
#------------------------------------------------------------------------------

test break-loads {the load gates move, the cascoded diode stays} -body {
    set edit [benchlib::break_gate_net $mirror ota vbnl vbnl_load]
    lsort [dict get $edit moved]
} -result {XNLN XNLP}

test break-ports {the two probe nets become the last ports} -body {
    set edit [benchlib::break_gate_net $mirror ota vbnl vbnl_load]
    regexp -line -inline {^\.subckt.*} [dict get $edit text]
} -result {{.subckt ota vdd vss o1p o1n vbnl vbnl_load}}

test break-continuation {a card split over two lines is edited whole} -body {
    set edit [benchlib::break_gate_net $mirror ota vbnl vbnl_load]
    regexp -line -inline {^XNLP .*} [dict get $edit text]
} -result {{XNLP sp vbnl_load vss vss sg13_lv_nmos w=16u l=2u ng=4 m=1}}

test break-missing-net {a net that drives no channel fails} -body {
    benchlib::break_gate_net $mirror ota nonet nonet_load
} -returnCodes error -match glob -result {*drives no channel*}

test break-missing-cell {a cell that is not there fails} -body {
    benchlib::break_gate_net $mirror integrator vbnl vbnl_load
} -returnCodes error -match glob -result {*no subcircuit integrator*}

test break-no-load {a mirror with nothing to break fails} -body {
    set text [join [lsearch -all -inline -not -regexp [split $mirror \n] {^(XNL|\+)}] \n]
    benchlib::break_gate_net $text ota vbnl vbnl_load
} -returnCodes error -match glob -result {*outside the mirror input*}

test break-garbled {a MOS card with too few terminals fails} -body {
    benchlib::break_gate_net [string map {"XMD  cmx vbnl vss vss" "XMD  cmx vbnl vss"} $mirror] ota vbnl vbnl_load
} -returnCodes error -match glob -result {*terminals*}

test break-unended {a subcircuit without .ends fails} -body {
    benchlib::subckt [string map {.ends ""} $mirror] ota
} -returnCodes error -match glob -result {*no .ends*}

test expose-ports {inner nets become the last ports} -body {
    set text [benchlib::expose_nets $mirror ota {vbnl sp}]
    regexp -line -inline {^\.subckt.*} $text
} -result {{.subckt ota vdd vss o1p o1n vbnl sp}}

test expose-missing {a net that no card names fails} -body {
    benchlib::expose_nets $mirror ota {vbnl nonet}
} -returnCodes error -match glob -result {net nonet is not in ota}

test expose-port {a net that is a port already fails} -body {
    benchlib::expose_nets $mirror ota {o1p}
} -returnCodes error -match glob -result {*is a port of ota already}

#------------------------------------------------------------------------------
# Tian combination
#------------------------------------------------------------------------------

# A driver of gain a and output impedance zl into an input of impedance zr
# gives tv = a + zl/zr and ti = (1 + a) zr/zl; the true return ratio is
# a zr/(zr + zl).
proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance*max(1.0, abs($b))}
}

test tian-loaded {Tian recovers the loaded return ratio} -body {
    set a 100.0
    set alpha 0.25
    lassign [benchlib::tian [list [expr {$a + $alpha}] 0] [list [expr {(1 + $a)/$alpha}] 0]] re im
    list [near $re [expr {$a/(1 + $alpha)}]] [near $im 0.0]
} -result {1 1}

test tian-current-sense {a current ratio of the wrong sense misses} -body {
    set a 100.0
    set alpha 0.25
    lassign [benchlib::tian [list [expr {$a + $alpha}] 0] [list [expr {-(1 + $a)/$alpha}] 0]] re
    near $re [expr {$a/(1 + $alpha)}] 1e-2
} -result 0

test tian-rows {rows of the voltage and current runs combine frequency by frequency} -body {
    set a 100.0
    set alpha 0.25
    set rows [benchlib::tian_rows [list [list 1e3 [expr {$a + $alpha}] 0]] [list [list 1e3 [expr {(1 + $a)/$alpha}] 0]]]
    lassign [lindex $rows 0] freq re im
    list $freq [near $re [expr {$a/(1 + $alpha)}]] [near $im 0.0]
} -result {1e3 1 1}

test tian-rows-frequency {runs over other frequencies fail} -body {
    benchlib::tian_rows {{1e3 1 0}} {{2e3 1 0}}
} -returnCodes error -match glob -result {*differ in frequency}

test tian-rows-length {runs of other lengths fail} -body {
    benchlib::tian_rows {{1e3 1 0} {2e3 1 0}} {{1e3 1 0}}
} -returnCodes error -match glob -result {*differ in length}

#------------------------------------------------------------------------------
# Loop figures
#------------------------------------------------------------------------------

# Two real poles: T = a0/((1 + jf/f1)(1 + jf/f2))
proc two_pole {a0 f1 f2 {sign 1}} {
    set rows {}
    for {set k 0} {$k <= 320} {incr k} {
        set f [expr {100.0*pow(10.0, $k/40.0)}]
        set x1 [expr {$f/$f1}]
        set x2 [expr {$f/$f2}]
        set dre [expr {1.0 - $x1*$x2}]
        set dim [expr {$x1 + $x2}]
        set den [expr {$dre*$dre + $dim*$dim}]
        lappend rows [list $f [expr {$sign*$a0*$dre/$den}] [expr {-$sign*$a0*$dim/$den}]]
    }
    return $rows
}

# Hand calculation: |T| = 1 where (1 + x1^2)(1 + x2^2) = a0^2
proc two_pole_ugf {a0 f1 f2} {
    set low 1e3
    set high 1e11
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low*$high)}]
        set m [expr {(1 + pow($f/$f1, 2))*(1 + pow($f/$f2, 2))}]
        if {$m > $a0*$a0} { set high $f } else { set low $f }
    }
    return $f
}

test figures-two-pole {gain, crossover and margin of a two-pole loop} -body {
    set figures [benchlib::loop_figures [two_pole 1000.0 1e5 2e8]]
    set ugf [two_pole_ugf 1000.0 1e5 2e8]
    set pm [expr {180.0 - (atan($ugf/1e5) + atan($ugf/2e8))*180.0/acos(-1)}]
    list [near [dict get $figures dc_gain_db] [expr {20*log10(1000.0/hypot(1, 0.01))}] 1e-3] \
         [near [dict get $figures ugf_hz] $ugf 2e-3] \
         [expr {abs([dict get $figures pm_deg] - $pm) < 0.2}] \
         [dict get $figures sign]
} -result {1 1 1 1}

# f2 = a0 f1/(x sqrt(1 + x^2)) puts the crossover at x f2, where the second
# pole takes atan(x): x = tan(30.5 deg) gives 59.5 deg, tan(29.5 deg) 60.5 deg
test figures-margin-under {a loop just under 60 degrees reads under 60} -body {
    set pm [dict get [benchlib::loop_figures [two_pole 1000.0 1e5 1.4628e8]] pm_deg]
    list [expr {$pm < 60.0}] [expr {abs($pm - 59.5) < 0.1}]
} -result {1 1}

test figures-margin-over {a loop just over 60 degrees reads over 60} -body {
    set pm [dict get [benchlib::loop_figures [two_pole 1000.0 1e5 1.5382e8]] pm_deg]
    list [expr {$pm > 60.0}] [expr {abs($pm - 60.5) < 0.1}]
} -result {1 1}

test figures-positive-feedback {an inverted loop reads sign -1 and gives no margin} -body {
    set figures [benchlib::loop_figures [two_pole 1000.0 1e5 2e8 -1]]
    list [dict get $figures sign] [dict exists $figures pm_deg]
} -result {-1 0}

test figures-no-crossing {a loop that never reaches 0 dB fails} -body {
    benchlib::loop_figures [two_pole 1e-3 1e5 2e8]
} -returnCodes error -match glob -result {*never crosses*}

test figures-garbled {a non-numeric value fails} -body {
    set rows [two_pole 1000.0 1e5 2e8]
    lset rows 10 1 nan
    benchlib::loop_figures $rows
} -returnCodes error -match glob -result {*not a number*}

test figures-falling {frequencies that do not rise fail} -body {
    set rows [two_pole 1000.0 1e5 2e8]
    benchlib::loop_figures [list [lindex $rows 1] [lindex $rows 0] {*}[lrange $rows 2 end]]
} -returnCodes error -match glob -result {*do not rise*}

test figures-short {a sweep of two points fails} -body {
    benchlib::loop_figures [lrange [two_pole 1000.0 1e5 2e8] 0 1]
} -returnCodes error -match glob -result {*has 2 points*}

test least-first {the least value is found when it comes first} -body {
    benchlib::least {a -0.5 b 0.25}
} -result {a -0.5}

test least-last {the least value is found when it comes last} -body {
    benchlib::least {b 0.25 a -0.5}
} -result {a -0.5}

test least-empty {nothing to choose from fails} -body {
    benchlib::least {}
} -returnCodes error -match glob -result {*no values*}

test least-garbled {a value that is not a number fails} -body {
    benchlib::least {a 1.0 b nan}
} -returnCodes error -match glob -result {*not a number*}

test largest-first {the largest magnitude is found when it comes first} -body {
    benchlib::largest_magnitude {{1e3 0.3 0.4} {1e4 0.1 0}}
} -result 0.5

test largest-last {the largest magnitude is found when it comes last} -body {
    benchlib::largest_magnitude {{1e3 0.1 0} {1e4 0 -0.5}}
} -result 0.5

test largest-garbled {a response value that is not a number fails} -body {
    benchlib::largest_magnitude {{1e3 0.1 nan}}
} -returnCodes error -match glob -result {*not a number*}

test largest-empty {an empty response fails} -body {
    benchlib::largest_magnitude {}
} -returnCodes error -match glob -result {*no response*}

test sign-positive {a positive real part reads +1} -body {
    benchlib::sign_at {{100 0.2 0} {1e4 0.1 0}} 1e3
} -result 1

test sign-negative {a negative real part reads -1} -body {
    benchlib::sign_at {{100 -0.2 0} {1e4 -0.1 0}} 1e3
} -result -1

test sign-outside {a frequency outside the sweep fails} -body {
    benchlib::sign_at {{100 -0.2 0} {1e4 -0.1 0}} 1e6
} -returnCodes error -match glob -result {*outside*}

test complex-short {a wrdata line with a missing column fails} -body {
    set path [makeFile "1e3 0.5\n" short.txt]
    benchlib::read_complex $path
} -returnCodes error -match glob -result {*not freq re im*}

test complex-empty {an empty wrdata file fails} -body {
    set path [makeFile "" empty.txt]
    benchlib::read_complex $path
} -returnCodes error -match glob -result {*no data*}

test complex-missing {a missing wrdata file fails} -body {
    benchlib::read_complex [file join [temporaryDirectory] nothere.txt]
} -returnCodes error -match glob -result {*couldn't open*}

test printed-missing {a value that was never printed fails} -body {
    benchlib::printed "dc_gain_db = 60\n" pm_deg
} -returnCodes error -match glob -result {*no value for pm_deg*}

test printed-garbled {a printed value that is not a number fails} -body {
    benchlib::printed "pm_deg = nan\n" pm_deg
} -returnCodes error -match glob -result {*not a number*}

#------------------------------------------------------------------------------
# Cold starts
#------------------------------------------------------------------------------

set header_lines {{.lib cornerMOSlv.lib mos_ss} {.option seed=1} {.temp TEMP} {.param vdd=1.08}}

proc header_at {name temp} {
    return [makeFile [string map [list TEMP $temp] [join $::header_lines \n]] $name]
}

test warm-cold {just below 0 C the copy is at 27 C and otherwise the same} -body {
    set folder [makeDirectory warm_cold]
    set path [benchlib::warm_header [header_at cold.spice -0.1] $folder]
    list [file tail $path] [split [string trim [benchlib::readfile $path]] \n]
} -result {header_warm.spice {{.lib cornerMOSlv.lib mos_ss} {.option seed=1} {.temp 27} {.param vdd=1.08}}}

test warm-zero {at 0 C no warm start is made} -body {
    benchlib::warm_header [header_at zero.spice 0] [makeDirectory warm_zero]
} -result {}

test warm-hot {at 85 C no warm start is made} -body {
    benchlib::warm_header [header_at hot.spice 85] [makeDirectory warm_hot]
} -result {}

test warm-no-temp {a header without a .temp card fails} -body {
    benchlib::warm_header [makeFile ".param vdd=1.08\n" notemp.spice] [makeDirectory warm_none]
} -returnCodes error -result {the header holds 0 .temp cards, not 1}

test warm-two-temps {a header with two .temp cards fails} -body {
    benchlib::warm_header [makeFile ".temp -40\n.temp 27\n" twotemps.spice] [makeDirectory warm_two]
} -returnCodes error -result {the header holds 2 .temp cards, not 1}

test warm-garbled {a temperature that is not a number fails} -body {
    benchlib::warm_header [header_at garbled.spice cold] [makeDirectory warm_garbled]
} -returnCodes error -match glob -result {*not .temp and a number*}

test warm-missing {a missing header fails} -body {
    benchlib::warm_header [file join [temporaryDirectory] noheader.spice] [makeDirectory warm_missing]
} -returnCodes error -match glob -result {*couldn't open*}

# ngspice is replaced by a stand-in that records the run and its deck
proc warm_runs {temp} {
    set ::runs {}
    rename ::benchlib::ngspice ::benchlib::ngspice_real
    proc ::benchlib::ngspice {folder name deck} {
        lappend ::runs $name $deck
        return "log of $name"
    }
    set folder [makeDirectory warm_runs_$temp]
    set status [catch {benchlib::warm_start [header_at runs_$temp.spice $temp] $folder op {format "deck on %s"}} result]
    rename ::benchlib::ngspice {}
    rename ::benchlib::ngspice_real ::benchlib::ngspice
    return -code $status [list $result [llength $::runs] [lindex $::runs 0] [file tail [lindex $::runs 1]]]
}

test warm-start-cold {a cold corner runs the deck once on the warm header} -body {
    warm_runs -40
} -result {{log of op_warm} 2 op_warm header_warm.spice}

test warm-start-hot {a warm corner runs nothing} -body {
    warm_runs 85
} -result {{} 0 {} {}}

cleanupTests
