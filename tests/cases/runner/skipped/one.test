# Runner case: skipped
package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

test gamma-y-1 {passes} -body {expr 1} -result 1
test gamma-y-2 {is skipped} -constraints notThisMachine -body {expr 1} -result 1

cleanupTests
