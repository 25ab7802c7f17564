# prim_diffpair: PMOS common-centroid pair (ABBA, dummies) in an n-well ring.
# Build from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/prim_diffpair/layout.tcl
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells

rivetcells::build prim_diffpair [file join $root build mag] {
    set dp [diffpair -type p -w 2.0 -l 0.5 -nf 2 -pattern {A B B A}]
    set ring [nwell_ring [dict get $dp bbox] B]
    tie_to_ring [dict get $dp terms B] $ring
    set terms [tmerge [dict get $dp terms] [dict get $ring terms]]
    label_ports $terms {DA DB GA GB S B}
}
