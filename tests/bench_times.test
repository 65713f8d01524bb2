# Tests of the CPU time table that CI prints

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts bench_times.tcl]
set cases [file join $root tests cases bench_times]
source [file join $root tests case_tree.tcl]

# the case folder NAME as a run folder under build/tests
proc case_folder {name} {
    copy_case_tree [file join $::cases $name] [file join $::root build tests bench_times $name]
}

# run the script and return its exit code and output
proc bench_times {args} {
    set code [catch {exec tclsh $::script {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
    } else {
        set status 0
    }
    return [list $status $output]
}

test sums-corners {two runs of one bench add up} -body {
    lassign [bench_times [case_folder timed]] status output
    list $status [regexp {sram64x4 +readwrite +2 +30\.8 +34\.0} $output]
} -result {0 1}

test fault-apart {a run under a planted fault is counted apart} -body {
    lassign [bench_times [case_folder timed]] status output
    list [regexp {sram64x4 +fault short_pullup: standby +1 +3\.0 +4\.0} $output] \
        [regexp {\n\S+ +standby } $output]
} -result {1 0}

test fault-log-ignored {a fault's sign-off log is not taken for a bench} -body {
    lassign [bench_times [case_folder timed]] status output
    list $status [regexp {faults} $output] [regexp {printed no time} $output]
} -result {0 0 0}

test command-decks {a command bench adds up the ngspice logs in its run folder, not its own log} -body {
    lassign [bench_times [case_folder timed]] status output
    list $status [regexp {sram64x4 +model +1 +6\.0 +8\.0} $output] [regexp {900} $output]
} -result {0 1 0}

test command-without-spice {a command bench that ran no ngspice deck is named in a note and fails nothing} -body {
    lassign [bench_times [case_folder timed]] status output
    list $status [regexp {1 command runs ran no ngspice deck and add no time: bist_reset/tt} $output] \
        [regexp {sram64x4 +bist_reset +1 +0\.0 +0\.0} $output]
} -result {0 1 1}

test total {the total adds every row, faults included} -body {
    lassign [bench_times [case_folder timed]] status output
    list [regexp {total +every bench run +5 +39\.8 +46\.0} $output] \
        [regexp {used 46 core-seconds, one core a run with parsing included, 40 of them in analysis} $output]
} -result {1 1}

test untimed-fails {a run that printed no time fails the table} -body {
    lassign [bench_times [case_folder untimed]] status output
    list $status [regexp {active +1 .*1 runs printed no time} $output]
} -result {1 1}

test iterations-sum {the solver counts of two runs of one bench add up, operating point included} -body {
    lassign [bench_times [case_folder timed]] status output
    list $status [regexp {sram64x4 +readwrite +2 +30\.8 +34\.0 +3280 +3000 +1100 +50 } $output]
} -result {0 1}

test iterations-per-run {each run that printed counts gets its own line, in both orders of size} -body {
    lassign [bench_times [case_folder timed]] status output
    list [regexp {\nsram64x4 +readwrite +ss_cold +2100 +2000 +700 +30\n} $output] \
        [regexp {\nsram64x4 +readwrite +tt +1180 +1000 +400 +20(\n|$)} $output] \
        [regexp {\nsram64x4 +model +tt +600 +550 +250 +5\n} $output]
} -result {1 1 1}

test iterations-command {a command bench counts only the logs that print iterations} -body {
    lassign [bench_times [case_folder timed]] status output
    regexp {sram64x4 +model +1 +6\.0 +8\.0 +600 +550 +250 +5 } $output
} -result 1

test iterations-fault {a planted fault's run keeps its counts apart} -body {
    lassign [bench_times [case_folder timed]] status output
    regexp {sram64x4 +fault short_pullup: standby +1 +3\.0 +4\.0 +90 +80 +40 +1 } $output
} -result 1

test uncounted-fails {a whole-macro run with no iterations fails, a cell deck without them does not} -body {
    lassign [bench_times [case_folder uncounted]] status output
    list $status [regexp {droop +1 .*1 runs printed no iterations} $output] \
        [regexp {butterfly +1 +1\.0 +1\.5 +- +- +- +- *\n} $output]
} -result {1 1 1}

test garbled-counts-fail {a count line without its number is no count} -body {
    lassign [bench_times [case_folder garbled]] status output
    list $status [regexp {disturb +1 .*1 runs printed no iterations} $output]
} -result {1 1}

test no-folder {a missing folder fails with its name} -body {
    lassign [bench_times [file join $cases nothing_here]] status output
    list $status [string match "*no folder*nothing_here*" $output]
} -result {1 1}

test no-logs {a folder without run logs fails} -body {
    set empty [file join [tcltest::temporaryDirectory] bench_times_empty]
    file mkdir $empty
    lassign [bench_times $empty] status output
    file delete -force $empty
    list $status [string match "*no run logs*" $output]
} -result {1 1}

test usage {no argument prints the usage} -body {
    lassign [bench_times] status output
    list $status [string match "usage:*" $output]
} -result {2 1}

cleanupTests
