#------------------------------------------------------------------------------
# switch_ron.tcl    Switch on-resistance and charge injection bench
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] switch_lib.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh benches/switch_ron.tcl prim_tgate|prim_tgate_mid|prim_nswitch"
    exit 2
}
set name [lindex $argv 0]

set folder  [benchlib::env SIGNOFF_DIR]
set header  [benchlib::env SIGNOFF_HEADER]
set netlist [benchlib::env SIGNOFF_NETLIST]
set vdd     [benchlib::env SIGNOFF_VDD]

dict for {figure value} [switchbench::figures $name $folder $header $netlist $vdd] {
    puts "$figure = $value"
}
