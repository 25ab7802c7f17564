#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# make_tables.tcl    gm/ID sweeps and table writer
#------------------------------------------------------------------------------

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here gmid.tcl]

namespace eval tables {
    variable here $::here
    variable root [file dirname $::here]

    variable width 5.0
    variable lengths {0.13 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0}
    variable drains  {0.1 0.2 0.3 0.4 0.6 0.9}
    variable gates   91

    # corner  section  temperature
    variable corners {
        tt  mos_tt   27
        ss  mos_ss   85
        ff  mos_ff  -40
    }
    variable types {nmos pmos}

    # Raw columns of sweep.out, after the Vgs scale
    variable raw {v(d) l ids gm gds cgg cgs cgd cdd cgsol cgdol cjd vdss}

    # Thinning limits: relative error per quantity, absolute error in Vgs
    variable tolerance {
        id_w   0.015  gm_id  0.015  ft     0.04   gm_gds 0.08   vdsat  0.04
        cgg_w  0.04   cgs_w  0.08   cgd_w  0.08   cdd_w  0.08
    }
    variable vgs_tolerance 0.005
    variable plateau 0.9

    # Significant digits per column. gm_id keeps six so that rows on the
    # weak-inversion plateau still differ after rounding.
    variable digits {
        vgs 4  id_w 4  gm_id 6  gm_gds 3  ft 3  cgg_w 3  cgs_w 3  cgd_w 3  cdd_w 3  vdsat 3
    }
}

#------------------------------------------------------------------------------
# Options
#------------------------------------------------------------------------------

proc tables::usage {} {
    return "usage: tclsh sizing/make_tables.tcl ?-jobs N? ?-work DIR? ?-out DIR?"
}

proc tables::options {arguments} {
    variable root
    variable here
    if {[llength $arguments] % 2} {
        error [usage]
    }
    set options [dict create jobs 3 work [file join $root build gmid] out [file join $here tables]]
    foreach {name value} $arguments {
        switch -- $name {
            -jobs {
                if {![string is integer -strict $value] || $value < 1 || $value > 3} {
                    error "make_tables: -jobs must be 1, 2 or 3"
                }
                dict set options jobs $value
            }
            -work { dict set options work [file normalize $value] }
            -out  { dict set options out  [file normalize $value] }
            default { error [usage] }
        }
    }
    return $options
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

proc tables::environment {} {
    # The machine default kit is not this one, so the kit is set for the
    # children whatever the caller exported.
    set ::env(PDK) ihp-sg13g2
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(OMP_NUM_THREADS) 1

    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        error "make_tables: kit spiceinit not found: $spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        error "make_tables: ngspice not found on PATH"
    }
    return $spiceinit
}

proc tables::prepare {work type corner section temperature spiceinit} {
    variable here
    set folder [file join $work ${type}_$corner]
    file mkdir $folder
    foreach stale {sweep.out sweep.log} {
        file delete -force [file join $folder $stale]
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    file copy -force [file join $here sweep_$type.sp] $folder

    set channel [open [file join $folder corner.inc] w]
    puts $channel ".lib cornerMOSlv.lib $section"
    puts $channel ".temp $temperature"
    close $channel
    return $folder
}

proc tables::start {job} {
    variable running
    lassign $job folder type
    set log [open [file join $folder sweep.log] w]
    set previous [pwd]
    cd $folder
    set channel [open [list |ngspice -b sweep_$type.sp 2>@1] r]
    cd $previous
    fconfigure $channel -blocking 0
    fileevent $channel readable [list tables::finished $channel $log $folder]
    incr running
}

proc tables::finished {channel log folder} {
    variable running
    variable failures
    puts -nonewline $log [::read $channel]
    if {![eof $channel]} {
        return
    }
    close $log
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$folder: ngspice failed: $message"
    }
    incr running -1
}

proc tables::run_all {jobs limit} {
    variable running 0
    variable failures [list]
    foreach job $jobs {
        while {$running >= $limit} {
            vwait tables::running
        }
        start $job
    }
    while {$running > 0} {
        vwait tables::running
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

#------------------------------------------------------------------------------
# Sweep output
#------------------------------------------------------------------------------

proc tables::check_log {folder} {
    set channel [open [file join $folder sweep.log] r]
    set text [::read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "make_tables: $folder/sweep.log: $line"
        }
    }
}

proc tables::parse {folder type} {
    variable raw
    variable lengths
    variable drains
    variable gates

    set path [file join $folder sweep.out]
    if {![file isfile $path]} {
        error "make_tables: no sweep output $path"
    }
    set device @n.xm1.nsg13_lv_$type
    set expected [list v-sweep]
    foreach name $raw {
        lappend expected [expr {$name eq "v(d)" ? $name : "$device\[$name\]"}]
    }

    set channel [open $path r]
    set rows [list]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[lindex $fields 0] eq "v-sweep"} {
            if {$fields ne $expected} {
                close $channel
                error "make_tables: $path:$number: unexpected columns '$fields'"
            }
            continue
        }
        if {[llength $fields] != [llength $expected]} {
            close $channel
            error "make_tables: $path:$number: [llength $fields] fields, expected [llength $expected]"
        }
        foreach value $fields {
            if {![gmid::Finite $value]} {
                close $channel
                error "make_tables: $path:$number: '$value' is not a finite number"
            }
        }
        lappend rows $fields
    }
    close $channel

    set count [expr {[llength $lengths] * [llength $drains] * $gates}]
    if {[llength $rows] != $count} {
        error "make_tables: $path: [llength $rows] rows, expected $count"
    }

    # Split into curves in sweep order and check the grid
    set curves [list]
    set index 0
    foreach l $lengths {
        foreach vds $drains {
            set curve [lrange $rows $index [expr {$index + $gates - 1}]]
            incr index $gates
            set number 0
            foreach row $curve {
                lassign $row vgs drain length
                set gate [format %.2f [expr {0.1 + 0.01 * $number}]]
                if {abs(abs($vgs) - $gate) > 1e-6 || abs(abs($drain) - $vds) > 1e-6
                        || abs($length * 1e6 - $l) > 1e-6} {
                    error "make_tables: $path: row '$row' is not at L = $l um, Vds = $vds V, Vgs = $gate V"
                }
                incr number
            }
            lappend curves $l $vds $curve
        }
    }
    return $curves
}

# Table columns of one curve from the raw device quantities
proc tables::quantities {l vds curve} {
    variable width
    variable raw
    set pi [expr {acos(-1.0)}]
    set result [dict create]
    set previous 0.0
    foreach row $curve {
        lassign $row vgs
        foreach name $raw value [lrange $row 1 end] {
            set q($name) [expr {double($value)}]
        }
        foreach name {ids gm gds cgg} {
            if {$q($name) <= 0.0} {
                error "make_tables: $name = $q($name) at L = $l um, Vds = $vds V, Vgs = [expr {abs($vgs)}] V"
            }
        }
        # A constant current means the device vectors were not saved per point
        if {$q(ids) <= $previous} {
            error "make_tables: ids does not rise with Vgs at L = $l um, Vds = $vds V, Vgs = [expr {abs($vgs)}] V"
        }
        set previous $q(ids)

        set total [expr {$q(cgg) + $q(cgsol) + $q(cgdol)}]
        dict lappend result vgs    [expr {abs($vgs)}]
        dict lappend result id_w   [expr {$q(ids) / $width}]
        dict lappend result gm_id  [expr {$q(gm) / $q(ids)}]
        dict lappend result gm_gds [expr {$q(gm) / $q(gds)}]
        dict lappend result ft     [expr {$q(gm) / (2.0 * $pi * $total)}]
        dict lappend result cgg_w  [expr {$total / $width}]
        dict lappend result cgs_w  [expr {($q(cgs) + $q(cgsol)) / $width}]
        dict lappend result cgd_w  [expr {($q(cgd) + $q(cgdol)) / $width}]
        dict lappend result cdd_w  [expr {($q(cdd) + $q(cgdol) + $q(cjd)) / $width}]
        dict lappend result vdsat  $q(vdss)
    }
    return $result
}

#------------------------------------------------------------------------------
# Thinning
#------------------------------------------------------------------------------

# Worst error, in units of the tolerance, of rebuilding row i from rows a and b
proc tables::error_at {curve a b i peak} {
    variable tolerance
    variable vgs_tolerance
    variable plateau

    set vgs [dict get $curve vgs]
    set t [expr {([lindex $vgs $i] - [lindex $vgs $a]) / ([lindex $vgs $b] - [lindex $vgs $a])}]
    set worst 0.0
    dict for {name limit} $tolerance {
        set values [dict get $curve $name]
        set value [gmid::Mix $name [lindex $values $a] [lindex $values $b] $t]
        set worst [expr {max($worst, abs($value / [lindex $values $i] - 1.0) / $limit)}]
    }

    # Lookups by gm/ID too, except on the weak-inversion plateau where gm/ID
    # hardly moves and every row would be kept
    set gm_id [dict get $curve gm_id]
    if {$a >= $peak && [lindex $gm_id $i] < $plateau * [lindex $gm_id $peak]} {
        set t [expr {([lindex $gm_id $i] - [lindex $gm_id $a]) / ([lindex $gm_id $b] - [lindex $gm_id $a])}]
        set value [gmid::Mix vgs [lindex $vgs $a] [lindex $vgs $b] $t]
        set worst [expr {max($worst, abs($value - [lindex $vgs $i]) / $vgs_tolerance)}]
        dict for {name limit} $tolerance {
            if {$name eq "gm_id"} {
                continue
            }
            set values [dict get $curve $name]
            set value [gmid::Mix $name [lindex $values $a] [lindex $values $b] $t]
            set worst [expr {max($worst, abs($value / [lindex $values $i] - 1.0) / $limit)}]
        }
    }
    return $worst
}

proc tables::split_segment {curve a b peak keepVar} {
    upvar 1 $keepVar keep
    if {$b - $a < 2} {
        return
    }
    set worst 0.0
    set where -1
    for {set i [expr {$a + 1}]} {$i < $b} {incr i} {
        set e [error_at $curve $a $b $i $peak]
        if {$e > $worst} {
            set worst $e
            set where $i
        }
    }
    if {$worst > 1.0} {
        lappend keep $where
        split_segment $curve $a $where $peak keep
        split_segment $curve $where $b $peak keep
    }
}

proc tables::thin {curve} {
    set gm_id [dict get $curve gm_id]
    set last [expr {[llength $gm_id] - 1}]
    set peak 0
    for {set i 1} {$i <= $last} {incr i} {
        if {[lindex $gm_id $i] > [lindex $gm_id $peak]} {
            set peak $i
        }
    }
    set keep [list 0 $peak $last]
    split_segment $curve 0 $peak $peak keep
    split_segment $curve $peak $last $peak keep
    return [lsort -integer -unique $keep]
}

#------------------------------------------------------------------------------
# Table files
#------------------------------------------------------------------------------

proc tables::number {value {digits 4}} {
    set text [format %.${digits}g $value]
    regsub {e\+?(-?)0*([0-9])} $text {e\1\2} text
    return $text
}

proc tables::write {path type corner section temperature curves} {
    variable digits
    variable tolerance
    variable vgs_tolerance

    set limits [list]
    dict for {name limit} $tolerance {
        lappend limits "$name [format %g [expr {$limit * 100}]] %"
    }

    set channel [open $path w]
    fconfigure $channel -translation lf
    puts $channel "#------------------------------------------------------------------------------"
    puts $channel "# [file tail $path]    gm/ID table of sg13_lv_$type at $corner"
    puts $channel "#------------------------------------------------------------------------------"
    puts $channel "# Generator: sizing/make_tables.tcl from sizing/sweep_$type.sp"
    puts $channel "# Command:   tclsh sizing/make_tables.tcl"
    puts $channel "# Device:    sg13_lv_$type w=5u ng=1, body at source, cornerMOSlv.lib $section, $temperature C"
    puts $channel "# Units:     l um, vds vgs vdsat V, id_w A/um, gm_id 1/V, ft Hz, c*_w F/um"
    puts $channel "# Voltages and currents are magnitudes. vdsat is the PSP vdss output."
    puts $channel "# cgg_w cgs_w cgd_w include the overlap capacitance, cdd_w also the drain"
    puts $channel "# junction at pre-layout drain area. Rows are thinned from a 10 mV Vgs"
    puts $channel "# sweep so that interpolation between rows (as in sizing/gmid.tcl)"
    puts $channel "# reproduces the sweep within these limits, before rounding:"
    foreach {first second third} $limits {
        puts $channel "#   [format %-22s $first][format %-22s $second]$third"
    }
    puts $channel "#   vgs [format %g [expr {$vgs_tolerance * 1000}]] mV"
    puts $channel [join $gmid::columns \t]

    set rows 0
    foreach {l vds curve} $curves {
        foreach i [thin $curve] {
            set fields [list [number $l] [number $vds]]
            foreach name [lrange $gmid::columns 2 end] {
                lappend fields [number [lindex [dict get $curve $name] $i] [dict get $digits $name]]
            }
            puts $channel [join $fields \t]
            incr rows
        }
    }
    close $channel
    return $rows
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc tables::main {arguments} {
    variable corners
    variable types

    set options [options $arguments]
    set spiceinit [environment]
    set work [dict get $options work]
    set out  [dict get $options out]
    file mkdir $work $out

    set jobs [list]
    foreach {corner section temperature} $corners {
        foreach type $types {
            set folder [prepare $work $type $corner $section $temperature $spiceinit]
            lappend jobs [list $folder $type $corner $section $temperature]
        }
    }

    set begin [clock milliseconds]
    run_all $jobs [dict get $options jobs]
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    puts "sweeps: [llength $jobs] runs in $seconds s"

    foreach job $jobs {
        lassign $job folder type corner section temperature
        check_log $folder
        set curves [list]
        foreach {l vds curve} [parse $folder $type] {
            lappend curves $l $vds [quantities $l $vds $curve]
        }

        # Only a table that reads back is copied into place
        set name ${type}_$corner.tsv
        set rows [write [file join $work $name] $type $corner $section $temperature $curves]
        gmid::read [file join $work $name]
        file copy -force [file join $work $name] [file join $out $name]
        puts "$name: $rows rows, [file size [file join $out $name]] bytes"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tables::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
