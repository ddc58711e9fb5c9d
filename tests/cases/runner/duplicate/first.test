# Runner case: the name dup-1.0 is given here and in second.test.
package require tcltest 2
namespace import ::tcltest::*
test dup-1.0 {passes in the first file} -body {expr {1 + 1}} -result 2
test first-1.0 {a name of its own} -body {expr {2 + 2}} -result 4
cleanupTests
