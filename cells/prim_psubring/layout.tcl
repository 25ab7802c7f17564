# prim_psubring: substrate guard ring (p+ tap, closed Metal1 loop) sized
# from the enclosed area (one device).
# Build from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/prim_psubring/layout.tcl
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells

rivetcells::build prim_psubring [file join $root build mag] {
    # a ring around an area: here one nMOS unit (w=1u x 2 fingers), so
    # that the cell holds a device for LVS
    set m [place [mos n -w 1.0 -l 0.5 -nf 2] 0 0]
    set ring [psub_ring [dict get $m bbox] B]
    label_ports [tmerge [dict get $m terms] [dict get $ring terms]] {D G S B}
}
