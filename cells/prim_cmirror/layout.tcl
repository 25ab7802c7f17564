# prim_cmirror: NMOS cascode current mirror (ABBA rows with dummies, input
# side diode-connected: bottom gates tied to IN) in a substrate ring.
# Build from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/prim_cmirror/layout.tcl
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells

rivetcells::build prim_cmirror [file join $root build mag] {
    set cm [cascode_mirror -type n -w 1.0 -l 1.0 -nf 2 -diode 1]
    set ring [psub_ring [dict get $cm bbox] VSS]
    # sources, dummies and substrate are one net, VSS
    tie_to_ring [concat [dict get $cm terms S] [dict get $cm terms B]] $ring
    set terms [tmerge [dict get $cm terms] [dict get $ring terms]]
    label_ports $terms {IN OUT {G2 VB} VSS}
}
