#------------------------------------------------------------------------------
# xschemrc    OTA netlisting setup with sizes from sizes.tcl
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Kit setup
#------------------------------------------------------------------------------

# xschem reports an error in this file and carries on, which would give a
# netlist without devices, so a wrong kit ends the run here.
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)] || $env(PDK) ne "ihp-sg13g2"} {
    puts stderr "ota: the schematic uses ihp-sg13g2 symbols, set PDK=ihp-sg13g2"
    exit 1
}
set kit_xschemrc [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem xschemrc]
if {![file readable $kit_xschemrc]} {
    puts stderr "ota: no kit xschemrc at $kit_xschemrc"
    exit 1
}
source $kit_xschemrc

# Top level as .subckt ota ... .ends
set top_is_subckt 1

namespace eval ota {
    variable sizes_file [file join [file dirname [file normalize [info script]]] sizes.tcl]
}

#------------------------------------------------------------------------------
# Size lookup for tcleval() attributes
#------------------------------------------------------------------------------

# xschem turns an error inside tcleval() into "?" and goes on netlisting, so a
# batch run is stopped here with exit status 1 instead.
proc ota::fail {message} {
    puts stderr "ota: $message"
    if {![info exists ::has_x]} {
        exit 1
    }
    return -code error $message
}

proc ota::load {} {
    variable sizes
    variable sizes_file
    if {[info exists sizes]} {
        return
    }
    if {[catch {uplevel #0 [list source $sizes_file]} message]} {
        fail "cannot read $sizes_file: $message"
    }
    if {![info exists sizes] || [catch {dict size $sizes}]} {
        fail "$sizes_file does not set the dict ota::sizes"
    }
}

# Width or length in um, or the finger count nf
proc ota::size {instance key} {
    variable sizes
    variable sizes_file
    load

    if {[catch {dict get $sizes $instance $key} value]} {
        fail "no $key for $instance in $sizes_file"
    }
    if {![string is double -strict $value] || $value <= 0} {
        fail "$key of $instance is not a positive number: $value"
    }
    if {$key eq "nf" && ![string is integer -strict $value]} {
        fail "nf of $instance is not a whole number: $value"
    }

    if {$value == floor($value)} {
        return [expr {wide($value)}]
    }
    return [expr {double($value)}]
}
