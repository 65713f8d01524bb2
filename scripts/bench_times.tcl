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

# collect the folder of every bench run below a folder
# A bench run's folder is SPEC/BENCH/RUN, where SPEC is a folder named spec.
# A deck's run leaves run.log, a command's run leaves command.log beside the
# logs of its own ngspice decks. Other logs named run.log, such as a planted
# fault's sign-off log, are not bench runs and are left out.
proc run_folders {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types d *] {
        if {[lindex [file split $path] end-2] eq "spec"
                && ([file exists [file join $path run.log]]
                    || [file exists [file join $path command.log]])} {
            lappend found $path
        } else {
            lappend found {*}[run_folders $path]
        }
    }
    return $found
}

# read the two times that ngspice prints at the end of a run
# Returns {analysis elapsed}, or an empty list when the log has neither.
proc spice_times {log} {
    set text [read_log $log]
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> analysis]
            && [regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> elapsed]} {
        return [list $analysis $elapsed]
    }
    return {}
}

# read the solver's counts that a whole-macro deck prints with rusage
# Returns {total transient accepted rejected}, the iterations of every
# analysis and of the transient alone and the time points of the transient,
# or an empty list when any of the four is missing.
proc spice_counts {log} {
    set text [read_log $log]
    set counts {}
    foreach label {{Total iterations} {Transient iterations} {Accepted timepoints} {Rejected timepoints}} {
        if {![regexp -line "^$label = (\\d+)\\s*\$" $text -> count]} {
            return {}
        }
        lappend counts $count
    }
    return $counts
}

proc read_log {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# benches that simulate the whole macro
# Their runs must print the solver's counts, which do not move with the
# machine's load as the seconds do.
set whole_macro {
    readwrite droop disturb disturb_droop march_cosim march_cosim_forced model
    random_words random_words_falling sense_read_mc active active_blocks standby
}

# sum the times by configuration and bench
# The bench is the folder above the run's own folder. A run made under a
# planted fault is counted apart, as "fault NAME: BENCH". ngspice prints its
# analysis time in CPU seconds and its whole run, parsing included, as
# elapsed seconds. Each run has one thread, so the two differ by the parse.
# A command's run adds up the ngspice logs in its folder; one with none ran
# other tools (Icarus, the flow) and is listed in a note.
set missing 0
set no_spice {}
set run_lines {}
foreach folder [lsort [run_folders $top]] {
    set parts [file split [string range $folder [string length $top] end]]
    set parts [lrange $parts [expr {[lindex $parts 0] eq "/" ? 1 : 0}] end]
    set config [lindex $parts 0]
    set bench [lindex $parts end-1]
    set corner [lindex $parts end]
    set whole [expr {$bench in $whole_macro}]
    set fault [lsearch -exact $parts faults]
    if {$fault >= 0} {
        set bench "fault [lindex $parts $fault+1]: $bench"
    }
    set key [list $config $bench]
    incr runs($key)
    if {![info exists analysis($key)]} {
        set analysis($key) 0.0
        set elapsed($key) 0.0
    }
    if {[file exists [file join $folder run.log]]} {
        set times [spice_times [file join $folder run.log]]
        if {[llength $times] == 0} {
            incr untimed($key)
            continue
        }
        set logs [list [file join $folder run.log]]
    } else {
        set logs {}
        foreach log [lsort [glob -nocomplain -directory $folder *.log]] {
            if {[file tail $log] eq "command.log"} {
                continue
            }
            if {[llength [spice_times $log]] > 0} {
                lappend logs $log
            }
        }
        if {[llength $logs] == 0} {
            lappend no_spice [join [lrange $parts end-1 end] /]
        }
    }

    # add the seconds of every log, and the counts of those that print them
    set run_counts {0 0 0 0}
    set counted 0
    foreach log $logs {
        lassign [spice_times $log] seconds whole_seconds
        set analysis($key) [expr {$analysis($key) + $seconds}]
        set elapsed($key) [expr {$elapsed($key) + $whole_seconds}]
        set counts [spice_counts $log]
        if {[llength $counts] == 4} {
            set run_counts [lmap sum $run_counts count $counts {expr {$sum + $count}}]
            incr counted
        }
    }
    if {$counted == 0} {
        if {$whole} {
            incr uncounted($key)
        }
        continue
    }
    if {![info exists iterations($key)]} {
        set iterations($key) {0 0 0 0}
    }
    set iterations($key) [lmap sum $iterations($key) count $run_counts {expr {$sum + $count}}]
    lappend run_lines [list $config $bench $corner {*}$run_counts]
}

# print the table and its total
if {![array exists runs]} {
    puts "bench_times: no run logs under $top"
    exit 1
}
set format "%-28s %-44s %6s %12s %12s %12s %12s %10s %9s %s"
puts [format $format configuration bench runs analysis_s elapsed_s iterations tran_iter accepted rejected note]
set total_runs 0
set total_analysis 0.0
set total_elapsed 0.0
foreach key [lsort [array names runs]] {
    lassign $key config bench
    set notes {}
    if {[info exists untimed($key)]} {
        lappend notes "$untimed($key) runs printed no time"
        set missing 1
    }
    if {[info exists uncounted($key)]} {
        lappend notes "$uncounted($key) runs printed no iterations"
        set missing 1
    }
    set counts {- - - -}
    if {[info exists iterations($key)]} {
        set counts $iterations($key)
    }
    puts [format "%-28s %-44s %6d %12.1f %12.1f %12s %12s %10s %9s %s" $config $bench $runs($key) \
        $analysis($key) $elapsed($key) {*}$counts [join $notes {, }]]
    incr total_runs $runs($key)
    set total_analysis [expr {$total_analysis + $analysis($key)}]
    set total_elapsed [expr {$total_elapsed + $elapsed($key)}]
}
puts [format "%-28s %-44s %6d %12.1f %12.1f %12s %12s %10s %9s %s" total "every bench run" $total_runs \
    $total_analysis $total_elapsed "" "" "" "" ""]
if {[llength $no_spice] > 0} {
    puts "bench_times: [llength $no_spice] command runs ran no ngspice deck and add no time: [join [lsort $no_spice] {, }]"
}
puts [format "bench_times: the bench runs used %.0f core-seconds, one core a run with parsing included, %.0f of them in analysis" \
    $total_elapsed $total_analysis]

# print each whole-macro run
# Iterations count every analysis of the run, the operating point included.
if {[llength $run_lines] > 0} {
    puts "bench_times: solver counts of each run that printed them"
    set format "%-28s %-44s %-8s %12s %12s %10s %9s"
    puts [format $format configuration bench corner iterations tran_iter accepted rejected]
    foreach line $run_lines {
        puts [format $format {*}$line]
    }
}
if {$missing} {
    puts "bench_times: some runs printed no time or no iterations"
    exit 1
}
