#------------------------------------------------------------------------------
# layout.tcl    Transmission-gate switch test cell
#------------------------------------------------------------------------------
# Build from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/prim_tgate/layout.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells
source [file join $root cells prim_tgate sizes.tcl]

rivetcells::build prim_tgate [file join $root build mag] {
    set size $::prim_tgate::sizes
    set gate [tgate -w [dict get $size w] -l [dict get $size l] \
                    -nfn [dict get $size nfn] -nfp [dict get $size nfp]]
    label_ports [dict get $gate terms] {a b clk clkb vdd vss}
}
