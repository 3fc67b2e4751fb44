# Runner case: failing
package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

test beta-x-1 {passes} -body {expr {2 * 2}} -result 4
test beta-x-2 {fails} -body {expr {2 * 2}} -result 5

cleanupTests
