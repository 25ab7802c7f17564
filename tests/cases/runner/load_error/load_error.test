#------------------------------------------------------------------------------
# load_error.test Runner fixture that stops while loading
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] missing.tcl]

test load-1.1 {never reached} -body {
    expr {2 + 3}
} -result 5

cleanupTests
