# Runner case: one failing case that misses does not list.
package require tcltest 2
namespace import ::tcltest::*
test unlisted-1.0 {fails, not listed} -body {expr {1 + 1}} -result 3
cleanupTests
