#------------------------------------------------------------------------------
# layout.tcl    Medium NMOS switch with dummies
#------------------------------------------------------------------------------
# Build from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/prim_nswitch_m/layout.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells
source [file join $root cells prim_nswitch_m sizes.tcl]

rivetcells::build prim_nswitch_m [file join $root build mag] {
    set size $::prim_nswitch_m::sizes
    set switch [nswitch -w [dict get $size w] -l [dict get $size l] \
                        -nf [dict get $size nf] -dummies 1]
    label_ports [dict get $switch terms] {a b clk clkb vss}
}
