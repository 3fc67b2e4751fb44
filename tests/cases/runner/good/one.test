# Runner case: good
package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

test alpha-one-1 {passes} -body {expr {1 + 1}} -result 2
test alpha-one-2 {passes} -body {string length abc} -result 3

cleanupTests
