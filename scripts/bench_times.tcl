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

# collect the ngspice log of every bench run below a folder
# A bench run's log is SPEC/BENCH/RUN/run.log, where SPEC is a folder named
# spec. Other logs named run.log, such as a planted fault's sign-off log, are
# not ngspice runs and are left out.
proc run_logs {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[run_logs $path]
        } elseif {[file tail $path] eq "run.log"
                  && [lindex [file split $path] end-3] eq "spec"} {
            lappend found $path
        }
    }
    return $found
}

# sum the times by configuration and bench
# The bench is the folder above the run's own folder. A run made under a
# planted fault is counted apart, as "fault NAME: BENCH". ngspice prints its
# analysis time in CPU seconds and its whole run, parsing included, as
# elapsed seconds. Each run has one thread, so the two differ by the parse.
set missing 0
foreach log [run_logs $top] {
    set parts [file split [string range $log [string length $top] end]]
    set parts [lrange $parts [expr {[lindex $parts 0] eq "/" ? 1 : 0}] end]
    set config [lindex $parts 0]
    set bench [lindex $parts end-2]
    set fault [lsearch -exact $parts faults]
    if {$fault >= 0} {
        set bench "fault [lindex $parts $fault+1]: $bench"
    }
    set key [list $config $bench]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    incr runs($key)
    if {![info exists analysis($key)]} {
        set analysis($key) 0.0
        set elapsed($key) 0.0
    }
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]
            && [regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> whole]} {
        set analysis($key) [expr {$analysis($key) + $seconds}]
        set elapsed($key) [expr {$elapsed($key) + $whole}]
    } else {
        incr untimed($key)
    }
}

# print the table
if {![array exists runs]} {
    puts "bench_times: no run logs under $top"
    exit 1
}
puts [format "%-28s %-44s %6s %12s %12s %s" configuration bench runs analysis_s elapsed_s note]
foreach key [lsort [array names runs]] {
    lassign $key config bench
    set note ""
    if {[info exists untimed($key)]} {
        set note "$untimed($key) runs printed no time"
        set missing 1
    }
    puts [format "%-28s %-44s %6d %12.1f %12.1f %s" $config $bench $runs($key) \
        $analysis($key) $elapsed($key) $note]
}
if {$missing} {
    puts "bench_times: some runs printed no time"
    exit 1
}
