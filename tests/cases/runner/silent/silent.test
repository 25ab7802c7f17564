#------------------------------------------------------------------------------
# silent.test    Runner fixture without cleanupTests
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test silent-1.1 {sum} -body {
    expr {2 + 3}
} -result 5
