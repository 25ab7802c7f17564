# rivetcells: Magic Tcl layout library for IHP SG13G2.
#
#   lappend auto_path $root/lib; package require rivetcells
#
# All coordinates are microns, snapped to the 5 nm grid.  A rectangle is
# {x0 y0 x1 y1}; a terminal is {layer x0 y0 x1 y1}; a terminal dict maps a
# net (or a terminal name such as G, S, D) to a list of terminals.
# Conventions: Metal1 device level, Metal2 horizontal buses, Metal3
# vertical connections.
package require Tcl 8.5
package provide rivetcells 0.1

namespace eval rivetcells {
    variable libdir [file dirname [file normalize [info script]]]
    # where generated .mag files go (set by rivetcells::setup)
    variable outdir [pwd]
    variable made [dict create]
}

foreach f {geom.tcl devices.tcl route.tcl prims.tcl switches.tcl caparray.tcl} {
    source [file join $rivetcells::libdir $f]
}
unset f
