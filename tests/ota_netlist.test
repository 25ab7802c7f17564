#------------------------------------------------------------------------------
# ota_netlist.test    OTA schematic netlist against the reference
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set cell      [file join $root cells ota]
set reference [file join $cell ota.spice]

set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary ota_netlist.[pid]]
file delete -force $scratch
file mkdir $scratch

# xschem needs a writable $HOME/.xschem
set env(HOME) [file join $scratch home]
file mkdir [file join $env(HOME) .xschem]

#------------------------------------------------------------------------------
# SPICE reading
#------------------------------------------------------------------------------

# Value with an optional SPICE scale suffix, as a double
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set found 0
        foreach {name factor} $scales {
            if {[string match $name* $suffix]} {
                set scale $factor
                set found 1
                break
            }
        }
        if {!$found} {
            error "unknown scale suffix in $text"
        }
    }
    return [expr {double($mantissa) * $scale}]
}

# Subcircuit ports and devices of a netlist with exactly one .subckt
proc read_netlist {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set name ""
    set ports {}
    set devices [dict create]
    set state before
    foreach line $lines {
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $state,$keyword {
            before,.subckt {
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
                set state inside
            }
            inside,.ends {
                set state after
            }
            inside,x* {
                set instance [lindex $words 0]
                if {[dict exists $devices $instance]} {
                    error "$path: instance $instance appears twice"
                }
                set nodes {}
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                        if {[catch {spice_number $value} message]} {
                            error "$path: $message in: $line"
                        }
                        dict set parameters [string tolower $key] $value
                    } elseif {[dict size $parameters] > 0} {
                        error "$path: node after a parameter: $line"
                    } else {
                        lappend nodes $word
                    }
                }
                if {[llength $nodes] < 2} {
                    error "$path: no model in: $line"
                }
                dict set devices $instance [dict create \
                    model [lindex $nodes end] \
                    pins [lrange $nodes 0 end-1] \
                    parameters $parameters]
            }
            after,.end {
            }
            default {
                error "$path: unparsed line: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "$path: no complete .subckt"
    }
    return [dict create name $name ports $ports devices $devices]
}

#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

proc same_number {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# Every difference between two read netlists, one list item each
proc compare_netlists {expected actual} {
    set differences {}
    foreach key {name ports} {
        if {[dict get $expected $key] ne [dict get $actual $key]} {
            lappend differences [list subckt $key [dict get $expected $key] [dict get $actual $key]]
        }
    }

    set wanted [dict get $expected devices]
    set found  [dict get $actual devices]
    foreach instance [lsort [dict keys $wanted]] {
        if {![dict exists $found $instance]} {
            lappend differences [list $instance missing]
            continue
        }
        set want [dict get $wanted $instance]
        set have [dict get $found $instance]
        foreach key {model pins} {
            if {[dict get $want $key] ne [dict get $have $key]} {
                lappend differences [list $instance $key [dict get $want $key] [dict get $have $key]]
            }
        }
        set want_parameters [dict get $want parameters]
        set have_parameters [dict get $have parameters]
        foreach key [lsort -unique [concat [dict keys $want_parameters] [dict keys $have_parameters]]] {
            if {![dict exists $want_parameters $key] || ![dict exists $have_parameters $key]} {
                lappend differences [list $instance $key only in one netlist]
            } elseif {![same_number [spice_number [dict get $want_parameters $key]] \
                    [spice_number [dict get $have_parameters $key]]]} {
                lappend differences [list $instance $key \
                    [dict get $want_parameters $key] [dict get $have_parameters $key]]
            }
        }
    }
    foreach instance [lsort [dict keys $found]] {
        if {![dict exists $wanted $instance]} {
            lappend differences [list $instance extra]
        }
    }
    return $differences
}

#------------------------------------------------------------------------------
# Netlisting
#------------------------------------------------------------------------------

# Netlist ota.sch of a cell folder; exit status, messages and netlist path
proc netlist_cell {folder output {settings {}}} {
    file mkdir $output
    set netlist [file join $output ota.spice]
    file delete $netlist
    set command [list env {*}$settings timeout 120 xschem -r -n -s -q -x \
        --rcfile [file join $folder xschemrc] \
        --tcl {set undo_type memory} \
        -o $output [file join $folder ota.sch]]
    set status 0
    if {[catch {exec {*}$command </dev/null 2>@1} messages options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "xschem could not be run: $messages"
        }
        set status [lindex $code 2]
        if {$status == 124} {
            error "xschem timed out: $messages"
        }
        if {$status == 126 || $status == 127} {
            error "xschem could not be run: $messages"
        }
    }
    return [list $status $messages $netlist]
}

# Copy of the cell whose sizes.tcl is replaced by the given text, or left out
proc copy_cell {name {sizes_text {}}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {ota.sch ota.sym xschemrc} {
        file copy [file join $::cell $file] $folder
    }
    if {$sizes_text ne ""} {
        set channel [open [file join $folder sizes.tcl] w]
        puts -nonewline $channel $sizes_text
        close $channel
    }
    return $folder
}

proc sizes_dict {} {
    namespace eval ::original [list source [file join $::cell sizes.tcl]]
    set sizes $::original::ota::sizes
    namespace delete ::original
    return $sizes
}

# sizes.tcl text with the dict in sizes edited by a script
proc sizes_text {script} {
    set sizes [sizes_dict]
    eval $script
    return "namespace eval ota {\n    variable sizes [list $sizes]\n}\n"
}

#------------------------------------------------------------------------------
# Schematic against the reference
#------------------------------------------------------------------------------

test ota_netlist-1.1 {schematic netlists without error} -body {
    lassign [netlist_cell $cell [file join $scratch plain]] status messages netlist
    list $status [file exists $netlist] [lsearch -all -inline [split $messages \n] ota:*]
} -result {0 1 {}}

test ota_netlist-1.2 {subcircuit name and port order} -body {
    set netlist [read_netlist [file join $scratch plain ota.spice]]
    list [dict get $netlist name] [dict get $netlist ports]
} -result {ota {vdd vss inp inn outp outn ctrl ibias}}

test ota_netlist-1.3 {every device equals the reference} -body {
    compare_netlists [read_netlist $reference] [read_netlist [file join $scratch plain ota.spice]]
} -result {}

test ota_netlist-1.4 {sizes.tcl and the reference hold the same devices} -body {
    set sized [lsort [dict keys [sizes_dict]]]
    expr {$sized eq [lsort [dict keys [dict get [read_netlist $reference] devices]]]}
} -result 1

#------------------------------------------------------------------------------
# Sizes come from sizes.tcl
#------------------------------------------------------------------------------

test ota_netlist-2.1 {one changed width changes exactly that device} -body {
    set plain [read_netlist [file join $scratch plain ota.spice]]
    set width [dict get [sizes_dict] XIP w]
    set folder [copy_cell wider [sizes_text [list dict set sizes XIP w [expr {$width + 8}]]]]
    lassign [netlist_cell $folder [file join $folder netlist]] status messages netlist
    set differences [compare_netlists $plain [read_netlist $netlist]]
    lassign [lindex $differences 0] instance key before after
    list $status [llength $differences] $instance $key \
        [same_number [spice_number $after] [expr {($width + 8) * 1e-6}]]
} -result {0 1 XIP w 1}

test ota_netlist-2.2 {missing sizes.tcl fails without a netlist} -body {
    set folder [copy_cell unsized]
    lassign [netlist_cell $folder [file join $folder netlist]] status messages netlist
    list [expr {$status != 0}] [string match *sizes.tcl* $messages] [file exists $netlist]
} -result {1 1 0}

test ota_netlist-2.3 {garbled sizes.tcl fails} -body {
    set folder [copy_cell garbled "namespace eval ota \{\n    variable sizes \{XB1 \{w 4.0\n"]
    lassign [netlist_cell $folder [file join $folder netlist]] status messages netlist
    list [expr {$status != 0}] [string match *sizes.tcl* $messages] [file exists $netlist]
} -result {1 1 0}

test ota_netlist-2.4 {device left out of sizes.tcl fails} -body {
    set folder [copy_cell partial [sizes_text {dict unset sizes XRZN}]]
    lassign [netlist_cell $folder [file join $folder netlist]] status messages netlist
    list [expr {$status != 0}] [string match *XRZN* $messages] [file exists $netlist]
} -result {1 1 0}

test ota_netlist-2.5 {non-numeric width fails} -body {
    set folder [copy_cell wordy [sizes_text {dict set sizes XT w wide}]]
    lassign [netlist_cell $folder [file join $folder netlist]] status messages netlist
    list [expr {$status != 0}] [string match *XT* $messages] [file exists $netlist]
} -result {1 1 0}

test ota_netlist-2.6 {wrong kit fails} -body {
    set output [file join $scratch nokit]
    lassign [netlist_cell $cell $output PDK=nokit] status messages netlist
    list [expr {$status != 0}] [string match *ihp-sg13g2* $messages] [file exists $netlist]
} -result {1 1 0}

#------------------------------------------------------------------------------
# Reader and comparison
#------------------------------------------------------------------------------

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test ota_netlist-3.1 {scale suffixes and exponents agree} -body {
    list [same_number [spice_number 12u] [spice_number 12e-6]] \
        [same_number [spice_number 0.5U] [spice_number 500n]] \
        [same_number [spice_number 1meg] 1e6]
} -result {1 1 1}

test ota_netlist-3.2 {unparsed line is an error} -body {
    read_netlist [write_scratch garbled.spice ".subckt a x y\nXA x y res w=1u\nR1 x y 1k\n.ends\n"]
} -returnCodes error -match glob -result {*unparsed line: R1 x y 1k}

test ota_netlist-3.3 {unterminated subcircuit is an error} -body {
    read_netlist [write_scratch open.spice ".subckt a x y\nXA x y res w=1u\n"]
} -returnCodes error -match glob -result {*no complete .subckt}

test ota_netlist-3.4 {bad number is an error} -body {
    read_netlist [write_scratch number.spice ".subckt a x y\nXA x y res w=1q\n.ends\n"]
} -returnCodes error -match glob -result {*unknown scale suffix*}

test ota_netlist-3.5 {missing netlist is an error} -body {
    read_netlist [file join $scratch none.spice]
} -returnCodes error -match glob -result {couldn't open*}

test ota_netlist-3.6 {pin, size and device differences are all reported} -body {
    set expected [read_netlist [write_scratch expected.spice \
        ".subckt a x y z\nXA x y m1 w=1u l=1u ng=1\nXB y z m1 w=2u\n.ends\n"]]
    set actual [read_netlist [write_scratch actual.spice \
        ".subckt a x y z\n+ \nXA y x m1 w=1u l=2u ng=1\nXC y z m1 w=2u\n.ends\n"]]
    compare_netlists $expected $actual
} -result {{XA pins {x y} {y x}} {XA l 1u 2u} {XB missing} {XC extra}}

test ota_netlist-3.7 {continuation lines are joined} -body {
    set netlist [read_netlist [write_scratch continued.spice \
        ".subckt a x y\nXA x y m1\n+ w=1u l=2u\n.ends\n"]]
    dict get $netlist devices XA parameters
} -result {w 1u l 2u}

file delete -force $scratch
cleanupTests
