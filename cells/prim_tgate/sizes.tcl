#------------------------------------------------------------------------------
# sizes.tcl    Transmission-gate test cell sizes
#------------------------------------------------------------------------------
# Picked by benches/switch_size.tcl. Lengths and widths in um, w per finger.

namespace eval prim_tgate {
    variable sizes {
        w     5.0
        l     0.13
        nfn   20
        nfp   32
    }
}
