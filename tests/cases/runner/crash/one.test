# Runner case: crash
package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

test delta-z-1 {passes} -body {expr 1} -result 1

# Stop the file before its summary
error "stopped on purpose"

cleanupTests
