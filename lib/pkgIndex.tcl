#------------------------------------------------------------------------------
# pkgIndex.tcl    Package index of the rivetcells library
#------------------------------------------------------------------------------
package ifneeded rivetcells 0.1 [list source [file join $dir rivetcells rivetcells.tcl]]
