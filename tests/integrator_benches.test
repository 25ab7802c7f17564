#------------------------------------------------------------------------------
# integrator_benches.test    Loop, fit and agreement bench logic
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches agree.tcl]
source [file join $here .. benches startup.tcl]
source [file join $here .. benches psrr.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] integrator_benches.[pid]]
file mkdir $scratch

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance*max(1.0, abs($b))}
}

# A wrdata file of five vectors, each preceded by its time column
proc wave {name rows} {
    set path [file join $::scratch $name]
    set lines {}
    foreach row $rows {
        set t [lindex $row 0]
        set line {}
        foreach value [lrange $row 1 end] { lappend line $t $value }
        lappend lines [join $line " "]
    }
    benchlib::writefile $path [join $lines \n]
    return $path
}

#------------------------------------------------------------------------------
# Waveform reading
#------------------------------------------------------------------------------

test wave-read {rows come back as time and five values} -body {
    fit::read_wave [wave ok.txt {{0 1 2 3 4 5} {1e-9 1.5 2 3 4 5}}]
} -result {{0 1 2 3 4 5} {1e-9 1.5 2 3 4 5}}

test wave-missing {a missing waveform fails} -body {
    fit::read_wave [file join $scratch none.txt]
} -returnCodes error -match glob -result {no waveform at*}

test wave-columns {a short line fails} -body {
    set path [file join $scratch short.txt]
    benchlib::writefile $path "0 1 0 2 0 3\n"
    fit::read_wave $path
} -returnCodes error -match glob -result {*holds 6 values, not 10}

test wave-nan {a value that is not a number fails} -body {
    fit::read_wave [wave nan.txt {{0 1 2 3 4 5} {1e-9 nan 2 3 4 5}}]
} -returnCodes error -match glob -result {*not a number: nan}

test wave-empty {a file with one row fails} -body {
    fit::read_wave [wave one.txt {{0 1 2 3 4 5}}]
} -returnCodes error -match glob -result {*holds no waveform}

#------------------------------------------------------------------------------
# Interpolation and mean
#------------------------------------------------------------------------------

set ramp {{0 0 0 0 0 0} {1 1 2 0 0 0} {3 5 2 0 0 0}}

test at-inside {linear interpolation between rows, by hand} -body {
    list [fit::at $ramp 1 0.5] [fit::at $ramp 1 2.0] [fit::at $ramp 2 2.5]
} -result {0.5 3.0 2.0}

test at-outside {a time past the waveform fails} -body {
    fit::at $ramp 1 3.001
} -returnCodes error -match glob -result {time 3.001 lies outside*}

# column 1 rises 0 -> 1 over [0, 1] and 1 -> 5 over [1, 3]: the area over
# [0.5, 2] is 0.375 + 2.0 = 2.375, so the mean is 2.375/1.5
test mean-trapezoid {the mean over a span against a hand calculation} -body {
    near [fit::mean $ramp 1 0.5 2.0] [expr {2.375/1.5}]
} -result 1

test mean-outside {a span that leaves the waveform fails} -body {
    fit::mean $ramp 1 0.5 3.5
} -returnCodes error -match glob -result {span*leaves the waveform}

test mean-empty {an empty span fails} -body {
    fit::mean $ramp 1 2.0 2.0
} -returnCodes error -match glob -result {empty span*}

#------------------------------------------------------------------------------
# Sampling
#------------------------------------------------------------------------------

# A waveform of unit period whose output common mode (column 2) rises by
# 1 per period and whose vd (column 1) is 10 times the time
proc ramp_wave {periods} {
    set rows {}
    for {set i 0} {$i <= 100*$periods} {incr i} {
        set t [expr {$i/100.0}]
        lappend rows [list $t [expr {10.0*$t}] $t 0.25 0.0 1e-3]
    }
    return $rows
}

proc with_cycles {warmup check samples script} {
    set saved [list $fit::warmup $fit::check $fit::samples]
    lassign [list $warmup $check $samples] fit::warmup fit::check fit::samples
    set status [catch {uplevel 1 $script} result options]
    lassign $saved fit::warmup fit::check fit::samples
    return -options $options $result
}

# Worked out from the ramp: samples 0.002 periods before the ends of
# cycles 5, 6 and 7, the rule's common mode before the end of cycle 2 and
# the fitted one before the end of cycle 5
test sample-cycles {samples after warmup, the rules at cycle check} -body {
    with_cycles 5 2 3 {
        set s [fit::sample [ramp_wave 8] 1.0]
    }
    list [lmap x [dict get $s v] {format %.3f $x}] [format %.3f [dict get $s out_cm]] \
        [format %.3f [dict get $s out_cm_fitted]] [format %.3f [dict get $s out_cm_start]]
} -result {{49.980 59.980 69.980} 1.998 4.998 0.000}

test sample-check-late {rules read after the first sample fail} -body {
    with_cycles 2 3 3 { fit::sample [ramp_wave 8] 1.0 }
} -returnCodes error -match glob -result {the bench rules at cycle 3 come after the first sample at cycle 2}

test sample-short {samples past the end of the waveform fail} -body {
    with_cycles 5 2 3 { fit::sample [ramp_wave 6] 1.0 }
} -returnCodes error -match glob -result {time * lies outside the waveform}

#------------------------------------------------------------------------------
# Bench rules
#------------------------------------------------------------------------------

# An ideal integrator sampled as the bench samples it
proc sampled {args} {
    set sequence [fitlib::sequence 3 17 0.3]
    set u [dict get $sequence u]
    set v [lrange [dict get $sequence trajectory] 0 end-1]
    set out [dict create v $v u $u out_cm_start 0.6 out_cm 0.6 sum_cm 0.25 out_cm_fitted 0.6 idd 1.9e-3]
    foreach {key value} $args { dict set out $key $value }
    return $out
}

test rules-pass {an ideal integrator passes and fits a = 0.5, p = 1} -body {
    set figures [fit::figures [sampled] {} 1.2]
    list [near [dict get $figures a] 0.5 1e-9] [near [dict get $figures p] 1.0 1e-9] \
         [near [dict get $figures idd_ma] 1.9 1e-9] [near [dict get $figures gain_error_pct] 0.0 1e-6]
} -result {1 1 1 1}

test rules-vout {a sample just past 0.5 V fails} -body {
    set data [sampled]
    dict set data v [lreplace [dict get $data v] 5 5 0.5001]
    fit::figures $data {} 1.2
} -returnCodes error -match glob -result {a sample reached 0.5001 V*}

test rules-vout-negative {a sample just past -0.5 V fails} -body {
    set data [sampled]
    dict set data v [lreplace [dict get $data v] 5 5 -0.5001]
    fit::figures $data {} 1.2
} -returnCodes error -match glob -result {a sample reached 0.5001 V*}

test rules-drift {a common-mode move just past 10 mV fails} -body {
    fit::figures [sampled out_cm 0.6101] {} 1.2
} -returnCodes error -match glob -result {the output common mode moved*}

test rules-drift-inside {a common-mode move just inside 10 mV passes} -body {
    dict get [fit::figures [sampled out_cm 0.6099] {} 1.2] out_cm_offset_mv
} -match glob -result {9.9*}

test rules-sum {a summing-node common mode just past 10 mV fails} -body {
    fit::figures [sampled sum_cm 0.2399] {} 1.2
} -returnCodes error -match glob -result {the summing-node common mode*}

test rules-codes {the code run reports the feedback ratio of an ideal integrator} -body {
    set sequence [fitlib::sequence 5 17 0.3 1]
    set u [dict get $sequence u]
    set d [dict get $sequence d]
    set v [lrange [dict get $sequence trajectory] 0 end-1]
    set data [dict create v $v u $u out_cm_start 0.6 out_cm 0.6 sum_cm 0.25 out_cm_fitted 0.6 idd 1.9e-3]
    set figures [fit::figures $data $d 1.2]
    list [near [dict get $figures feedback_ratio] 1.0 1e-9] [expr {[dict get $figures feedback_error_pct] < 1e-6}]
} -result {1 1}

#------------------------------------------------------------------------------
# Operating-point cache
#------------------------------------------------------------------------------

test cache-roundtrip {an operating point written is read back} -body {
    set path [file join $scratch op_a.txt]
    fit::write_op $path {ctrl 0.432 xdut.sump 0.25}
    fit::read_op $path
} -result {ctrl 0.432 xdut.sump 0.25}

test cache-kept {a cached point is never overwritten} -body {
    set path [file join $scratch op_b.txt]
    fit::write_op $path {ctrl 0.432}
    fit::write_op $path {ctrl 0.5}
    fit::read_op $path
} -result {ctrl 0.432}

test cache-missing {no cache gives no guess} -body {
    fit::read_op [file join $scratch none_op.txt]
} -result {}

test cache-garbled {a garbled cache fails} -body {
    set path [file join $scratch op_c.txt]
    benchlib::writefile $path "ctrl 0.4 extra\n"
    fit::read_op $path
} -returnCodes error -match glob -result {*not a node and a voltage*}

test cache-corner {each corner has its own cache beside the run folders} -body {
    set env(SIGNOFF_CORNER) ss
    set path [fit::op_cache /x/spec/fit/ss_sample_3]
    unset env(SIGNOFF_CORNER)
    set path
} -result {/x/spec/fit/op_start_ss.txt}

#------------------------------------------------------------------------------
# Deck text
#------------------------------------------------------------------------------

test pwl-edges {values are set at warm-up plus index plus shift, in periods} -body {
    fit::pwl {0.1 -0.2} 0.5 vcm -0.25
} -result {pwl(0 {vcm} {1.75/fbench-10p} {vcm+0.5*(0.0)} {1.75/fbench} {vcm+0.5*(0.1)} {2.75/fbench-10p} {vcm+0.5*(0.1)} {2.75/fbench} {vcm+0.5*(-0.2)})}

test pwl-codes {a code of +1 raises dacp and -1 raises dacn, in mid phase 1} -body {
    list [fit::code_pwl {1 -1} 1] [fit::code_pwl {1 -1} -1]
} -result {{pwl(0 {0} {2.25/fbench-10p} {0+vdd*(0.0)} {2.25/fbench} {0+vdd*(1)} {3.25/fbench-10p} {0+vdd*(1)} {3.25/fbench} {0+vdd*(0)})} {pwl(0 {0} {2.25/fbench-10p} {0+vdd*(0.0)} {2.25/fbench} {0+vdd*(0)} {3.25/fbench-10p} {0+vdd*(0)} {3.25/fbench} {0+vdd*(1)})}}

#------------------------------------------------------------------------------
# Loop bench
#------------------------------------------------------------------------------

test sweep-order {zero first, then outwards on each side} -body {
    loop::sweep_order {-0.2 -0.1 0 0.1 0.2}
} -result {0 0.1 0.2 -0.1 -0.2}

test sweep-zero {a sweep without 0 V fails} -body {
    loop::sweep_order {-0.1 0.1}
} -returnCodes error -match glob -result {*must hold 0 V}

test nearest-point {the operating point of the nearest done point} -body {
    set starts [dict create 0 zero 0.1 plus 0.2 twoplus]
    list [loop::nearest $starts -0.1] [loop::nearest $starts 0.3] [loop::nearest {} 0.1]
} -result {zero twoplus {}}

test gain-single {a swing point must hold one frequency} -body {
    loop::gain_db {{1e3 100 0} {2e3 100 0}}
} -returnCodes error -match glob -result {*2 frequencies, not 1}

test gain-value {20 log10 of the magnitude} -body {
    near [loop::gain_db {{1e3 600 800}}] 60.0
} -result 1

# Phase figures as loop::measure leaves them
proc phases {gain1 pm1 swing1 gain2 pm2 swing2 {cmfb 1}} {
    set figures [dict create]
    foreach phase {1 2} gain [list $gain1 $gain2] pm [list $pm1 $pm2] swing [list $swing1 $swing2] {
        dict set figures $phase differential [dict create dc_gain_db $gain pm_deg $pm ugf_hz [expr {$phase*1e8}] sign 1]
        dict set figures $phase common [dict create dc_gain_db 8 pm_deg 90 sign $cmfb]
        dict set figures $phase swing [list 0.5 $swing]
        dict set figures $phase idd 1.8e-3
        dict set figures $phase ctrl 0.43
    }
    return $figures
}

proc reported {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} { return $value }
    }
    error "no $name"
}

test report-worse-first {the worse phase decides, phase 1 worse} -body {
    set lines [loop::report [phases 70 61 66 72 75 69]]
    list [reported $lines pm_deg] [reported $lines pm_phase] [reported $lines ugf_hz] \
         [reported $lines dc_gain_db] [reported $lines swing_gain_min_db]
} -result {61 1 100000000.0 70 66}

test report-worse-second {the worse phase decides, phase 2 worse} -body {
    set lines [loop::report [phases 72 75 69 70 61 66]]
    list [reported $lines pm_deg] [reported $lines pm_phase] [reported $lines ugf_hz] \
         [reported $lines dc_gain_db] [reported $lines swing_gain_min_db]
} -result {61 2 200000000.0 70 66}

test report-cmfb-sign {a positive-feedback CMFB loop reports a sign of -1} -body {
    reported [loop::report [phases 70 61 66 72 75 69 -1]] cmfb_sign
} -result -1

test report-positive {a differential loop without phase margin fails} -body {
    set figures [phases 70 61 66 72 75 69]
    dict unset figures 2 differential pm_deg
    loop::report $figures
} -returnCodes error -match glob -result {phase 2: the loop is positive feedback*}

#------------------------------------------------------------------------------
# Operating points
#------------------------------------------------------------------------------

set printed "out_cm = 6.0e-01\nclk = 0.000000e+00\nctrl = 4.321990e-01\nxdut.sump = 2.5e-01\nvsup#branch = -1.8e-03\n"

test nodes-read {node voltages after the marker, branches left out} -body {
    benchlib::node_voltages $printed out_cm
} -result {clk 0.000000e+00 ctrl 4.321990e-01 xdut.sump 2.5e-01}

test nodes-marker {a log without the marker fails} -body {
    benchlib::node_voltages "ctrl = 0.4\n" out_cm
} -returnCodes error -match glob -result {*no operating point after out_cm}

test nodes-garbled {a node without a numeric voltage fails} -body {
    benchlib::node_voltages "out_cm = 0.6\nctrl = nan\n" out_cm
} -returnCodes error -match glob -result {node ctrl has no numeric voltage*}

test nodeset-cards {the loop bench turns them into .nodeset cards and keeps ctrl} -body {
    set start [loop::nodeset $printed]
    list [dict get $start cards] [dict get $start ctrl]
} -result [list ".nodeset v(clk)=0.000000e+00\n.nodeset v(ctrl)=4.321990e-01\n.nodeset v(xdut.sump)=2.5e-01" 4.321990e-01]

test nodeset-ctrl {an operating point without ctrl fails} -body {
    loop::nodeset "out_cm = 0.6\nclk = 0\n"
} -returnCodes error -match glob -result {*has no ctrl}

#------------------------------------------------------------------------------
# Charge transfer
#------------------------------------------------------------------------------

# A stand-in netlist that the loop break and the exposure accept
set standin {.subckt integrator vdd vss inp inn outp outn clk phi1 phi2 dacp dacn vcm vcmi vrefp vrefn ibias
XR4 vbcm vbcm vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XIP fp sumn tail vdd sg13_lv_pmos w=32u l=0.25u ng=8 m=1
XIN fn sump tail vdd sg13_lv_pmos w=32u l=0.25u ng=8 m=1
XS t1p p2e sump vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XT t1n p2e sumn vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
X3P outp ctrl vss vss sg13_lv_nmos w=108u l=1u ng=27 m=1
X3N outn ctrl vss vss sg13_lv_nmos w=108u l=1u ng=27 m=1
XN cscp p2 ctrl vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
}

# The ngspice runs are replaced by canned logs of the two transfers
proc charge_with {reference output} {
    set ::canned [dict create charge_reference $reference charge_output $output]
    rename ::benchlib::ngspice ::benchlib::ngspice_real
    proc ::benchlib::ngspice {folder name deck} {
        lassign [dict get $::canned $name] tp tn
        return "tp = $tp\ntn = $tn\n"
    }
    set netlist [file join $::scratch standin.spice]
    benchlib::writefile $netlist $::standin
    set status [catch {agree::capacitance header.spice $netlist integrator $::scratch} result]
    rename ::benchlib::ngspice {}
    rename ::benchlib::ngspice_real ::benchlib::ngspice
    return -code $status $result
}

test charge-ratio {a_ext and beta per side from the two transfers} -body {
    set charge [charge_with {0.30 0.31} {0.60 0.62}]
    list [near [dict get $charge p a_ext] 0.5] [near [dict get $charge n a_ext] 0.5] \
         [near [dict get $charge p beta] 0.60] [near [dict get $charge n beta] 0.62]
} -result {1 1 1 1}

test charge-sign {a transfer of the wrong sign fails} -body {
    charge_with {0.30 -0.31} {0.60 0.62}
} -returnCodes error -match glob -result {side n: transfers*not both positive}

test charge-garbled {a log without a transfer fails} -body {
    charge_with {0.30 nan} {0.60 0.62}
} -returnCodes error -match glob -result {value of tn is not a number*}

#------------------------------------------------------------------------------
# Settled fit of the agreement bench
#------------------------------------------------------------------------------

# fit::run is replaced by one that reports the settings it ran with, or fails
proc settled_with {fails} {
    set ::stub_fails $fails
    rename ::fit::run ::fit::run_real
    proc ::fit::run {header netlist cell folder divide codes fclk vdd} {
        if {$::stub_fails} { error "stub run failed" }
        return [list $fit::warmup $fit::seed $fit::tolerance $divide $codes]
    }
    set before [list $fit::warmup $fit::seed $fit::tolerance]
    set status [catch {agree::settled_fit h n integrator $::scratch 5e7 1.2 2} result]
    rename ::fit::run {}
    rename ::fit::run_real ::fit::run
    return [list $status $result [expr {[list $fit::warmup $fit::seed $fit::tolerance] eq $before}]]
}

test settled-fit-settings {the run starts after settle cycles with the draw asked for} -body {
    settled_with 0
} -result [list 0 [list $agree::settle 2 {reltol=1e-4 trtol=7} 10 0] 1]

test settled-fit-restores {a failed run fails and leaves the fit bench's settings as they were} -body {
    settled_with 1
} -result {1 {stub run failed} 1}

#------------------------------------------------------------------------------
# Fit deck
#------------------------------------------------------------------------------

proc fit_deck {} {
    fit::deck header.spice netlist.spice integrator "vdd vss" $::scratch 1 {0.1 -0.1} {} ""
}

proc card {deck name} {
    set found [regexp -all -inline -line "^$name\\s.*$" $deck]
    return [regexp -all -inline {\S+} [lindex $found 0]]
}

test fit-deck-drive {sources through 100 ohm, clock and codes through kit buffers} -body {
    set deck [fit_deck]
    list [card $deck rvcm] [card $deck rrefp] [card $deck rinp] [card $deck cinp] \
         [lrange [card $deck xclk] 1 end] [lrange [card $deck xdacp] 1 end]
} -result {{rvcm vcm_s vcm 100} {rrefp vrefp_s vrefp 100} {rinp inp_s inp 100} {cinp inp 0 20f} {clk clk_s vdrv vss sg13g2_buf_4} {dacp dacp_s vdrv vss sg13g2_buf_1}}

test fit-deck-supply {the measured supply feeds the block and its bias alone} -body {
    set deck [fit_deck]
    set users {}
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact [lrange $words 1 end-1] vdd] >= 0} { lappend users [lindex $words 0] }
    }
    lsort $users
} -result {ibias vsup xdut}

test fit-stdcells-nokit {a kit without its standard-cell netlist fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    set status [catch {fit::stdcells} message]
    set ::env(PDK_ROOT) $saved
    list $status $message
} -match glob -result {1 {kit standard-cell netlist not found: *nokit*}}

#------------------------------------------------------------------------------
# Supply rejection
#------------------------------------------------------------------------------

# The runs are replaced by canned responses of each phase
proc psrr_with {gains} {
    set ::canned_gains $gains
    rename ::loop::run ::loop::run_real
    proc ::loop::run {header netlist cell nodes folder phase vod start keys} {
        return [dict create ps [list [list 1e6 [dict get $::canned_gains $phase] 0.0]]]
    }
    set netlist [file join $::scratch standin.spice]
    benchlib::writefile $netlist $::standin
    set status [catch {psrr::measure header.spice $netlist integrator $::scratch} result]
    rename ::loop::run {}
    rename ::loop::run_real ::loop::run
    return -code $status $result
}

test psrr-worse-first {phase 1 worse: 20 log10 of the ripple gain, by hand} -body {
    set figures [psrr_with {1 1e-3 2 1e-4}]
    list [near [dict get $figures psrr_db] 60.0] [dict get $figures psrr_phase]
} -result {1 1}

test psrr-worse-second {phase 2 worse} -body {
    set figures [psrr_with {1 1e-4 2 1e-3}]
    list [near [dict get $figures psrr_db] 60.0] [dict get $figures psrr_phase]
} -result {1 2}

test psrr-zero {no ripple at the output fails} -body {
    psrr_with {1 0.0 2 1e-3}
} -returnCodes error -match glob -result {phase 1: no supply ripple*}

file delete -force $scratch
cleanupTests
