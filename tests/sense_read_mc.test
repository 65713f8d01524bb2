# Tests of the worst read's Monte Carlo summary

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl sense_read_mc.tcl]
set cases [file join $root tests cases sense_read_mc]
source [file join $root tests case_tree.tcl]

# copy a case under build/tests with its logs under their run names
proc case_run {name} {
    copy_case_tree [file join $::cases $name] [file join $::root build tests sense_read_mc $name]
}
set work [file join $root build tests sense_read_mc]
file mkdir $work

set good_sample "wrong_reads = 0\nsplit_mv = 251.4\nsae_split_mv = 480.2\naccess_ns = 2.912\n"

# one sample's figures
test read-mc-sample-1 {a sample's figures are read as printed} -body {
    read_mc::sample_figures $good_sample "sample 1"
} -result {wrong_reads 0 split_mv 251.4 access_ns 2.912}

test read-mc-sample-2 {a garbled split fails} -body {
    list [catch {read_mc::sample_figures [string map {251.4 25l.4} $good_sample] "sample 3"} message] $message
} -result {1 {read_mc: sample 3 prints split_mv as '25l.4', not a number}}

test read-mc-sample-3 {a missing split fails} -body {
    list [catch {read_mc::sample_figures "wrong_reads = 0\naccess_ns = 2.9\n" "sample 4"} message] $message
} -result {1 {read_mc: sample 4 prints no split_mv}}

test read-mc-sample-4 {a split printed twice fails} -body {
    list [catch {read_mc::sample_figures "${good_sample}split_mv = 12.0\n" "sample 5"} message] $message
} -result {1 {read_mc: sample 5 prints split_mv more than once}}

test read-mc-sample-5 {a count of wrong reads that is not whole fails} -body {
    list [catch {read_mc::sample_figures [string map {"wrong_reads = 0" "wrong_reads = 0.5"} $good_sample] "sample 6"} message] $message
} -result {1 {read_mc: sample 6 prints wrong_reads as 0.5, not a count}}

test read-mc-sample-6 {a sample with a wrong read may lack its access time} -body {
    read_mc::sample_figures "wrong_reads = 2\nsplit_mv = -8.5\n" "sample 7"
} -result {wrong_reads 2 split_mv -8.5}

test read-mc-sample-7 {a sample that read right must print its access time} -body {
    list [catch {read_mc::sample_figures "wrong_reads = 0\nsplit_mv = 180.0\n" "sample 8"} message] $message
} -result {1 {read_mc: sample 8 prints no access_ns}}

# summary over the samples
test read-mc-summary-1 {the least split and its sample are found in either order} -body {
    set low {wrong_reads 0 split_mv 90.5 access_ns 2.8}
    set high {wrong_reads 0 split_mv 210.0 access_ns 2.7}
    set first [read_mc::summary [dict create 1 $low 2 $high] 2]
    set second [read_mc::summary [dict create 1 $high 2 $low] 2]
    list [dict get $first least_split_mv] [dict get $first least_sample] \
        [dict get $second least_split_mv] [dict get $second least_sample]
} -result {90.5 1 90.5 2}

test read-mc-summary-2 {wrong reads add up over the samples} -body {
    set samples [dict create 1 {wrong_reads 1 split_mv -3.0} 2 {wrong_reads 0 split_mv 40.0 access_ns 2.9} \
        3 {wrong_reads 2 split_mv -9.0}]
    dict get [read_mc::summary $samples 3] wrong_reads
} -result 3

test read-mc-summary-3 {a missing sample fails} -body {
    list [catch {read_mc::summary [dict create 1 {wrong_reads 0 split_mv 40.0 access_ns 2.9}] 2} message] $message
} -result {1 {read_mc: sample 2 of 2 is missing}}

# run folders
test read-mc-run-1 {a run folder gives each sample's figures and the totals} -body {
    set summary [read_mc::read_run [case_run run_good] ss_cold 2]
    list [dict get $summary wrong_reads] [dict get $summary least_split_mv] [dict get $summary least_sample] \
        [dict get $summary samples 1 access_ns]
} -result {1 -12.6 2 2.912}

test read-mc-run-2 {a run folder without a sample fails} -body {
    list [catch {read_mc::read_run [case_run run_missing] ss_cold 2} message] \
        [string match "read_mc: sample 2 of 2 has no post output at *" $message]
} -result {1 1}

test read-mc-run-3 {a run folder with a garbled sample fails} -body {
    list [catch {read_mc::read_run [case_run run_garbled] ss_cold 2} message] $message
} -result {1 {read_mc: sample 2 prints split_mv as '25l.4', not a number}}

test read-mc-run-4 {a run folder read for fewer samples than it holds fails} -body {
    list [catch {read_mc::read_run [case_run run_good] ss_cold 1} message] $message
} -result {1 {read_mc: 2 sample folders where 1 samples were asked for}}

test read-mc-script-1 {the summary script prints the table and the totals} -body {
    set output [exec tclsh [file join $root scripts sense_read_mc.tcl] summary [case_run run_good] ss_cold 2]
    list [regexp -all -line {^\| 2 \| 1 \| -12\.6 \| none \|$} $output] [regexp -line {^wrong_reads = 1$} $output] \
        [regexp -line {^least_split_mv = -12\.6$} $output]
} -result {1 1 1}

test read-mc-script-2 {the summary script fails on a garbled sample} -body {
    catch {exec tclsh [file join $root scripts sense_read_mc.tcl] summary [case_run run_garbled] ss_cold 2} message
    string match "*error: read_mc: sample 2 prints split_mv as '25l.4', not a number*" $message
} -result 1

# stimulus
test read-mc-stimulus-1 {the committed stimulus is the one that the script writes} -body {
    set path [file join $work worst_read.spice]
    read_mc::write_stimulus $path
    set channel [open $path r]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $root benches worst_read.spice] r]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

test read-mc-stimulus-2 {the four cycles are the model bench's} -body {
    set channel [open [file join $root scripts model_bench.tcl] r]
    set text [read $channel]
    close $channel
    regexp -line {^set operations (\{.*\})$} $text -> operations
    expr {$operations eq [list $read_mc::operations]}
} -result 1

cleanupTests
