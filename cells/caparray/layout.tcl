#------------------------------------------------------------------------------
# layout.tcl    Integrator C1 and C2 common-centroid array
#------------------------------------------------------------------------------
# Build from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/caparray/layout.tcl

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells

rivetcells::build caparray [file join $root build mag] {
    set array [cap_array -w 10.0 -l 10.0 -dummy vss -groups {
        {C1P  6 sump c1p}
        {C2P 12 sump c2p}
        {C1N  6 sumn c1n}
        {C2N 12 sumn c2n}
    }]
    label_ports [dict get $array terms] {sump sumn c1p c1n c2p c2n vss}
}
