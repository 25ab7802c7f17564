#------------------------------------------------------------------------------
# pass.test      Runner fixture with one passing test
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test pass-1.1 {sum} -body {
    expr {2 + 3}
} -result 5

cleanupTests
