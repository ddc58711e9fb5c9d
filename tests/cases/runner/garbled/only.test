# Runner case: one passing case, one listed miss.
package require tcltest 2
namespace import ::tcltest::*
test clean-1.0 {passes} -body {expr {1 + 1}} -result 2
test clean-1.1 {fails, and is listed} -body {expr {1 + 1}} -result 3
cleanupTests
