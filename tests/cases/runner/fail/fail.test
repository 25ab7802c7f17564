#------------------------------------------------------------------------------
# fail.test      Runner fixture with one failing test
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test fail-1.1 {sum} -body {
    expr {2 + 3}
} -result 5

test fail-1.2 {wrong sum} -body {
    expr {2 + 2}
} -result 5

cleanupTests
