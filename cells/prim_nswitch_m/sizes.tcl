#------------------------------------------------------------------------------
# sizes.tcl    Medium NMOS switch sizes
#------------------------------------------------------------------------------
# Lengths and widths in um, w per finger. The integrator's phase-2 top-plate
# switch is a quarter of prim_nswitch. When it opens, the share of its
# channel charge that stays on the summing node follows the OTA's output,
# which at the full size took 0.0044 % of the state in every cycle beyond
# the finite-gain loss at tt. With 5 um in the extracted netlist the gain
# error at ss reached 0.45 % through the switch's resistance in phase 2.

namespace eval prim_nswitch_m {
    variable sizes {
        w     2.5
        l     0.13
        nf    4
    }
}
