# Runner case: the name dup-1.0 is given here and in first.test.
package require tcltest 2
namespace import ::tcltest::*
test dup-1.0 {passes in the second file too} -body {expr {1 + 1}} -result 2
cleanupTests
