# rivetcells: Magic Tcl layout library for IHP SG13G2
package ifneeded rivetcells 0.1 [list source [file join $dir rivetcells rivetcells.tcl]]
