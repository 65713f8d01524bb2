# Run every test file

package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Count each file's results before tcltest clears them
namespace eval ::tcltest {
    rename cleanupTests cleanup_file
    proc cleanupTests {args} {
        variable numTests
        incr ::passed $numTests(Passed)
        incr ::failed $numTests(Failed)
        incr ::skipped $numTests(Skipped)
        uplevel 1 [list ::tcltest::cleanup_file {*}$args]
    }
}
tcltest::configure -verbose {pass error body}

# run the files
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] stopped: $message"
        incr failed
    }
}

# Print the total
set line "$passed passed, $failed failed"
if {$skipped > 0} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {$failed > 0 || $passed == 0}]
