#------------------------------------------------------------------------------
# run.tcl    Runs a layout check in batch Magic
#------------------------------------------------------------------------------

set folder [file dirname [file normalize [info script]]]

if {$argc != 2 || [lindex $argv 0] ni {centroid ring}} {
    puts stderr "usage: tclsh check/run.tcl centroid|ring LAYOUT.mag"
    exit 2
}
lassign $argv name layout

proc fail {message} {
    puts "$::name: FAIL cannot run: $message"
    exit 1
}

# The project is on one kit whatever PDK the shell has
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file isfile $magicrc]} {fail "no Magic setup $magicrc"}
if {[auto_execok magic] eq ""} {fail "magic is not installed"}
if {![file isfile $layout]} {fail "no layout $layout"}

set env(PDK) ihp-sg13g2
set env(PDK_ROOT) $pdk_root
set env(CHECK_MAG) [file normalize $layout]
set command [list magic -dnull -noconsole -rcfile $magicrc [file join $folder $name.tcl]]
set status 0
if {[catch {exec {*}$command </dev/null 2>@1} output options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set status [lindex $code 2]
    } else {
        fail "magic: [lindex [split $output \n] 0]"
    }
}

# Only the check's own lines are shown; the whole log goes out when the
# check printed no verdict.
set verdict ""
foreach line [split $output \n] {
    if {[string match "$name: *" $line]} {
        puts $line
        set verdict [string range $line [string length "$name: "] end]
    }
}
if {$status == 0 && $verdict eq "pass"} {exit 0}
if {![string match FAIL* $verdict]} {
    puts $output
    fail "Magic exited with status $status and no verdict"
}
exit 1
