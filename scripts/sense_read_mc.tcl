# sram64x4 worst read under mismatch: stimulus and summary

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sense_read_mc.tcl]

proc fail {message} {
    puts stderr "sense_read_mc: error: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh scripts/sense_read_mc.tcl stimulus FILE | summary RUN_FOLDER CORNER SAMPLES"
}

if {[llength $argv] < 1} {
    usage
}
switch -- [lindex $argv 0] {
    stimulus {
        if {[llength $argv] != 2} {
            usage
        }
        read_mc::write_stimulus [lindex $argv 1]
        puts "sense_read_mc: wrote [lindex $argv 1]"
    }
    summary {
        if {[llength $argv] != 4} {
            usage
        }
        lassign $argv command run_dir corner count
        if {![string is integer -strict $count] || $count < 1} {
            fail "SAMPLES '$count' is not a count of samples"
        }
        puts "sense_read_mc: reading $count samples at $corner in $run_dir"
        if {[catch {set summary [read_mc::read_run $run_dir $corner $count]} message]} {
            fail $message
        }
        puts [read_mc::report $summary $corner]
    }
    default {
        usage
    }
}
