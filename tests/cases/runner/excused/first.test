# Runner case: miss-1.0 fails here and in second.test, and one row of
# misses names it.
package require tcltest 2
namespace import ::tcltest::*
test miss-1.0 {fails in the first file} -body {expr {1 + 1}} -result 3
cleanupTests
