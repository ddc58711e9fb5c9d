# Runner case: miss-1.0 fails here and in first.test.
package require tcltest 2
namespace import ::tcltest::*
test miss-1.0 {fails in the second file too} -body {expr {2 + 2}} -result 5
cleanupTests
