#------------------------------------------------------------------------------
# frontend.tcl    Opening a layout for a check in Magic
#------------------------------------------------------------------------------

namespace eval check {
    variable folder [file dirname [file normalize [info script]]]
    variable tech   ihp-sg13g2
}

source [file join $check::folder magfile.tcl]

proc check::known_layer {name} {
    return [expr {[tech layers $name] ne ""}]
}

# Lints the layout named by CHECK_MAG and every cell below it, then loads it
# as the edit cell with coordinates in database units. Returns a dict: cell,
# path, top (the lint of the top file) and unit (um per database unit).
proc check::open_layout {} {
    variable tech
    if {![info exists ::env(CHECK_MAG)] || $::env(CHECK_MAG) eq ""} {
        error "CHECK_MAG does not name a layout"
    }
    set path [file normalize $::env(CHECK_MAG)]
    if {[file extension $path] ne ".mag"} {error "$path is not a .mag file"}
    if {[tech name] ne $tech} {
        error "Magic runs tech [tech name], the checks need $tech"
    }
    set top [check::mag::lint_tree $path $tech check::known_layer]

    set cell [file rootname [file tail $path]]
    path search [file dirname $path]
    load [file rootname $path] -silent
    if {[cellname list window] ne $cell} {error "Magic did not open $cell"}
    select top cell
    select clear

    # Magic keeps 5 nm here, read back rather than assumed
    units internal
    box values 0 0 1 1
    units microns
    set unit [lindex [box values] 2]
    units internal

    return [dict create cell $cell path $path top $top unit $unit]
}

# Runs body and prints its lines with the check's name in front. The last
# line is "NAME: pass" or a failure; Magic itself exits 0 after a script
# error, so every way out ends in an explicit exit.
proc check::main {name body} {
    if {[catch {uplevel #0 $body} lines]} {
        foreach line [split $lines \n] {puts "$name: FAIL cannot run: $line"}
        exit 1
    }
    foreach line $lines {puts "$name: $line"}
    if {[lindex $lines end] eq "pass"} {exit 0}
    exit 1
}
