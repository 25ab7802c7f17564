#------------------------------------------------------------------------------
# sizes.tcl    NMOS switch test cell sizes
#------------------------------------------------------------------------------
# Picked by benches/switch_size.tcl. Lengths and widths in um, w per finger.

namespace eval prim_nswitch {
    variable sizes {
        w     5.0
        l     0.13
        nf    8
    }
}
