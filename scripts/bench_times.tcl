# CPU time of each bench in a sign-off run

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/bench_times.tcl SIGNOFF_BUILD_FOLDER"
    exit 2
}
set top [lindex $argv 0]
if {![file isdirectory $top]} {
    puts stderr "bench_times: no folder '$top'"
    exit 1
}

# collect every run log below a folder
proc run_logs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[run_logs $path]
        } elseif {[file tail $path] eq "run.log"} {
            lappend found $path
        }
    }
    return $found
}

# sum the analysis time by configuration and bench
# The bench is the folder above the run's own folder.
set missing 0
foreach log [run_logs $top] {
    set parts [file split [file dirname [file dirname $log]]]
    set bench [lindex $parts end]
    set config [lindex [file split [string range $log [string length $top] end]] 1]
    set key "$config $bench"
    set channel [open $log r]
    set text [read $channel]
    close $channel
    incr runs($key)
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        set total($key) [expr {[info exists total($key)] ? $total($key) + $seconds : $seconds}]
    } else {
        incr untimed($key)
    }
}

# print the table
if {![array exists runs]} {
    puts "bench_times: no run logs under $top"
    exit 1
}
puts [format "%-28s %-16s %6s %10s %s" configuration bench runs cpu_s note]
foreach key [lsort [array names runs]] {
    lassign $key config bench
    set seconds [expr {[info exists total($key)] ? $total($key) : 0.0}]
    set note ""
    if {[info exists untimed($key)]} {
        set note "$untimed($key) runs printed no time"
    }
    puts [format "%-28s %-16s %6d %10.1f %s" $config $bench $runs($key) $seconds $note]
}
