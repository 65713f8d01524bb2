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
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> analysis]
            && [regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> elapsed]} {
        return [list $analysis $elapsed]
    }
    return {}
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
foreach folder [run_folders $top] {
    set parts [file split [string range $folder [string length $top] end]]
    set parts [lrange $parts [expr {[lindex $parts 0] eq "/" ? 1 : 0}] end]
    set config [lindex $parts 0]
    set bench [lindex $parts end-1]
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
        set logs [list $times]
    } else {
        set logs {}
        foreach log [lsort [glob -nocomplain -directory $folder *.log]] {
            if {[file tail $log] eq "command.log"} {
                continue
            }
            set times [spice_times $log]
            if {[llength $times] > 0} {
                lappend logs $times
            }
        }
        if {[llength $logs] == 0} {
            lappend no_spice [join [lrange $parts end-1 end] /]
        }
    }
    foreach times $logs {
        lassign $times seconds whole
        set analysis($key) [expr {$analysis($key) + $seconds}]
        set elapsed($key) [expr {$elapsed($key) + $whole}]
    }
}

# print the table and its total
if {![array exists runs]} {
    puts "bench_times: no run logs under $top"
    exit 1
}
set format "%-28s %-44s %6s %12s %12s %s"
puts [format $format configuration bench runs analysis_s elapsed_s note]
set total_runs 0
set total_analysis 0.0
set total_elapsed 0.0
foreach key [lsort [array names runs]] {
    lassign $key config bench
    set note ""
    if {[info exists untimed($key)]} {
        set note "$untimed($key) runs printed no time"
        set missing 1
    }
    puts [format "%-28s %-44s %6d %12.1f %12.1f %s" $config $bench $runs($key) \
        $analysis($key) $elapsed($key) $note]
    incr total_runs $runs($key)
    set total_analysis [expr {$total_analysis + $analysis($key)}]
    set total_elapsed [expr {$total_elapsed + $elapsed($key)}]
}
puts [format "%-28s %-44s %6d %12.1f %12.1f %s" total "every bench run" $total_runs \
    $total_analysis $total_elapsed ""]
if {[llength $no_spice] > 0} {
    puts "bench_times: [llength $no_spice] command runs ran no ngspice deck and add no time: [join [lsort $no_spice] {, }]"
}
puts [format "bench_times: the bench runs used %.0f core-seconds, one core a run with parsing included, %.0f of them in analysis" \
    $total_elapsed $total_analysis]
if {$missing} {
    puts "bench_times: some runs printed no time"
    exit 1
}
