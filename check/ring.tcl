#------------------------------------------------------------------------------
# ring.tcl    Guard-ring closure check
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] frontend.tcl]
source [file join $check::folder ring_core.tcl]

namespace eval check::ring {
    # Magic's names of the types that make up each class
    variable types [dict create \
        ptap   {psubdiff psubdiffcont ptapdiff ptapdiffcont} \
        ntap   {nsubdiff nsubdiffcont ntapdiff ntapdiffcont} \
        metal1 {metal1 rmetal1 via1 polycont ndiffc pdiffc psubdiffcont nsubdiffcont
                ptapdiffcont ntapdiffcont ndiodecont pdiodecont schottkycont
                nemitterc varcontact} \
        device {nmos pmos ndiff pdiff ndiffc pdiffc}]
}

check::main ring {
    set layout [check::open_layout]
    set cell [dict get $layout cell]

    # Flattened and saved by Magic, the layout comes back as plain
    # rectangles of Magic's own type names.
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] check-ring-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    set flat ${cell}__check_flat
    flatten $flat
    load $flat -silent
    save [file join $scratch $flat]
    set paint [check::mag::read_paint [file join $scratch $flat.mag] [tech lambda]]
    file delete -force $scratch

    set rects {}
    foreach rect $paint {
        set type [lindex $rect 0]
        dict for {class names} $check::ring::types {
            if {$type in $names} {lappend rects [list $class {*}[lrange $rect 1 4]]}
        }
    }

    set result [check::ring::judge $rects]
    check::ring::report $result [dict get $layout unit]
}
