#------------------------------------------------------------------------------
# skip.test      Runner fixture with one skipped test
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

test skip-1.1 {sum} -body {
    expr {2 + 3}
} -result 5

test skip-1.2 {never run} -constraints unavailable -body {
    expr {2 + 3}
} -result 5

cleanupTests
