#------------------------------------------------------------------------------
# layout.tcl    Miller branch, MIM capacitor in series with rppd
#------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require rivetcells

rivetcells::build prim_capres [file join $root build mag] {
    set c [place [mimcap -w 10.0 -l 10.0] 0 0]
    lassign [dict get $c bbox] cx0 cy0 cx1 cy1
    set rdev [rppd -w 1.0 -l 4.0]
    set res [place $rdev [expr {$cx1 + 2.5}] 0]

    # Bottom plate to resistor top
    lassign [rcenter [trect [lindex [dict get $res terms P] 0]]] px py
    via $px $py m1 m5 h h h
    wire m5 [expr {$cx1 - 0.5}] $py $px $py 0.6

    label_ports [tmerge [trename [dict get $c terms] {T A B X}] \
                        [trename [dict get $res terms] {N B}]] {A B}
}
