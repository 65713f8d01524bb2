# Tests of the datasheet plots' readers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts datasheet_plots.py]
set cases [file join $root tests cases datasheet_plots]
source [file join $root tests case_tree.tcl]

# Breakpoints of each signal of one read, as {time_ns volts ...}. Cycle 17
# starts at 360 ns. The clock crosses half the supply at 360.0 ns, sae at
# 362.0 ns, when sbl0 sits 200 mV below sblb0, and dout0 falls through half
# the supply at 362.5 ns. The tail probe reaches 100 nA a square at 0.405 V
# on its gate, which sae crosses at 361.95 ns, when latch0 sits 150 mV below
# latchb0.
set read_signals {
    v(clk) {0 0 359.9 0 360.1 1.62 369.9 1.62 370.1 0 382 0}
    v(dout0) {0 1.62 362.3 1.62 362.7 0 382 0}
    v(xsram.sae) {0 0 361.9 0 362.1 1.62 370 1.62 370.2 0 382 0}
    v(xsram.xcolumns.sbl0) {0 1.62 361 1.62 362 1.42 370.5 1.42 371 1.62 382 1.62}
    v(xsram.xcolumns.sblb0) {0 1.62 382 1.62}
    v(xsram.xcolumns.xsense0.latch) {0 1.62 361 1.62 361.95 1.47 362.5 1.02 370.5 1.02 371 1.62 382 1.62}
    v(xsram.xcolumns.xsense0.latchb) {0 1.62 382 1.62}
    v(xsram.wl1) {0 0 360.5 0 361.5 1.62 370.5 1.62 371 0 382 0}
}

# tail probe: the gate ramps from 0.3 V to 0.9 V over 18 ns, and its current
# rises tenfold every 80 mV through 100 nA a square at 0.405 V (3.15 ns)
proc tail_probe {} {
    set gate {}
    set current {}
    for {set step 0} {$step <= 51} {incr step} {
        set time [expr {$step * 0.35}]
        set level [expr {0.3 + 0.6 * $time / 18.0}]
        lappend gate $time $level
        lappend current $time [expr {2.6667e-6 * 10 ** (($level - 0.405) / 0.08)}]
    }
    lappend gate 18 0.9 382 0.9
    lappend current 382 [expr {2.6667e-6 * 10 ** ((0.9 - 0.405) / 0.08)}]
    return [list v(tail_gate) $gate tail_current $current]
}
set read_signals [dict merge $read_signals [tail_probe]]

# the column order of benches/readwrite.sp
proc readwrite_columns {} {
    set names {time v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(xsram.sae) v(xsram.pch_b)}
    foreach prefix {sbl sblb} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend names v(xsram.xcolumns.$prefix$bit)
        }
    }
    for {set row 0} {$row < 16} {incr row} {
        lappend names v(xsram.wl$row)
    }
    foreach node {latch latchb} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend names v(xsram.xcolumns.xsense$bit.$node)
        }
    }
    lappend names v(tail_gate) tail_current
    return $names
}

# value of a breakpoint list at TIME
proc interpolate {points time} {
    set previous_time ""
    foreach {point_time value} $points {
        if {$time <= $point_time} {
            if {$previous_time eq ""} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($time - $previous_time) / ($point_time - $previous_time)}]
        }
        set previous_time $point_time
        set previous_value $value
    }
    return $previous_value
}

# write readwrite.dat from breakpoints; signals not given sit at 0 V
proc write_readwrite {path signals} {
    set times {}
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set channel [open $path w]
    puts $channel [join [readwrite_columns] "  "]
    foreach time $times {
        set row [list [format %.12e [expr {$time * 1e-9}]]]
        foreach name [lrange [readwrite_columns] 1 end] {
            set value 0.0
            if {[dict exists $signals $name]} {
                set value [interpolate [dict get $signals $name] $time]
            }
            lappend row [format %.12e $value]
        }
        puts $channel [join $row "  "]
    }
    close $channel
}

# copy the known case under build/tests, with a read of the given signals
proc case_folder {name {signals ""}} {
    if {$signals eq ""} {
        set signals $::read_signals
    }
    set folder [copy_case_tree [file join $::cases known] [file join $::root build tests datasheet_plots $name]]
    write_readwrite [file join $folder readwrite_ss_cold spec readwrite ss_cold readwrite.dat] $signals
    return $folder
}

proc replace_in {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

# check the runs and return the exit code and output
proc check_runs {folder} {
    set code [catch {exec python3 $::script --check $folder 2>@1} output options]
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

test known-runs {the figures of the known runs} -body {
    lassign [check_runs [case_folder known]] status output
    list $status \
        [regexp {read SNM 322\.32 mV, write margin 697\.57 mV, extracted layout} $output] \
        [regexp {4 samples at sf_hot, read SNM mean 325\.00 mV, sigma 12\.91 mV, extracted layout} $output] \
        [regexp {word line 1, latch split 150\.0 mV at the tail's level 0\.405 V, split at sae 200\.0 mV, clk to dout0 2\.500 ns, extracted sram_array, schematic periphery} $output]
} -result {0 1 1 1}

test split-sign {swapped bitlines give a negative split} -body {
    set signals $read_signals
    set bitline [dict get $signals v(xsram.xcolumns.sbl0)]
    dict set signals v(xsram.xcolumns.sbl0) [dict get $signals v(xsram.xcolumns.sblb0)]
    dict set signals v(xsram.xcolumns.sblb0) $bitline
    lassign [check_runs [case_folder swapped $signals]] status output
    list $status [regexp {split at sae -200\.0 mV} $output]
} -result {0 1}

test latch-sign {swapped latch nodes give a negative latch split} -body {
    set signals $read_signals
    set latch [dict get $signals v(xsram.xcolumns.xsense0.latch)]
    dict set signals v(xsram.xcolumns.xsense0.latch) [dict get $signals v(xsram.xcolumns.xsense0.latchb)]
    dict set signals v(xsram.xcolumns.xsense0.latchb) $latch
    lassign [check_runs [case_folder swapped_latch $signals]] status output
    list $status [regexp {latch split -150\.0 mV} $output]
} -result {0 1}

test no-tail-probe {a run whose tail probe never conducts fails} -body {
    set signals $read_signals
    dict unset signals tail_current
    lassign [check_runs [case_folder no_tail_probe $signals]] status output
    list $status [regexp {error: .*the tail probe never reaches} $output]
} -result {1 1}

test other-row {the word line that rises is the one named} -body {
    set signals $read_signals
    dict set signals v(xsram.wl6) [dict get $signals v(xsram.wl1)]
    dict unset signals v(xsram.wl1)
    lassign [check_runs [case_folder other_row $signals]] status output
    list $status [regexp {word line 6,} $output]
} -result {0 1}

test two-word-lines {two word lines in one read fail} -body {
    set signals $read_signals
    dict set signals v(xsram.wl9) [dict get $signals v(xsram.wl1)]
    lassign [check_runs [case_folder two_rows $signals]] status output
    list $status [regexp {error: .*2 word lines rise in cycle 17} $output]
} -result {1 1}

test no-sense {a read without sae fails} -body {
    set signals $read_signals
    dict unset signals v(xsram.sae)
    lassign [check_runs [case_folder no_sense $signals]] status output
    list $status [regexp {error: .*sae does not rise in cycle 17} $output]
} -result {1 1}

test short-run {a run that ends before the read fails} -body {
    set signals {}
    dict for {name points} $read_signals {
        dict set signals $name [lrange $points 0 end-2]
    }
    lassign [check_runs [case_folder short $signals]] status output
    list $status [regexp {error: .*ends at 371\.0 ns, before read cycle 17} $output]
} -result {1 1}

test missing-readwrite {a missing readwrite.dat fails with its path} -body {
    set folder [case_folder missing_readwrite]
    file delete [file join $folder readwrite_ss_cold spec readwrite ss_cold readwrite.dat]
    lassign [check_runs $folder] status output
    list $status [regexp {error: no data file at .*readwrite\.dat} $output]
} -result {1 1}

test garbled-readwrite {a field that is not a number fails} -body {
    set folder [case_folder garbled_readwrite]
    replace_in [file join $folder readwrite_ss_cold spec readwrite ss_cold readwrite.dat] "1.620000000000e+00" "1.62O"
    lassign [check_runs $folder] status output
    list $status [regexp {error: .*readwrite\.dat line \d+: '1\.62O' is not a number} $output]
} -result {1 1}

test garbled-butterfly {a short row of a butterfly curve fails} -body {
    set folder [case_folder garbled_butterfly]
    replace_in [file join $folder butterfly_sf_hot spec butterfly sf_hot butterfly_write_q.dat] "8.1000000e-01  8.1000000e-01" "8.1000000e-01"
    lassign [check_runs $folder] status output
    list $status [regexp {error: .*butterfly_write_q\.dat line 4: 2 fields, expected 3} $output]
} -result {1 1}

test missing-margins {a butterfly run without its margins fails} -body {
    set folder [case_folder missing_margins]
    file delete [file join $folder butterfly_sf_hot spec butterfly sf_hot post.log]
    lassign [check_runs $folder] status output
    list $status [regexp {error: no figure log at .*post\.log} $output]
} -result {1 1}

test missing-sample {a sample folder short of the count fails} -body {
    set folder [case_folder missing_sample]
    file delete -force [file join $folder butterfly_300_sf_hot spec butterfly sf_hot_vdd_1.62_sample_3]
    lassign [check_runs $folder] status output
    list $status [regexp {error: .*3 sample folders, but values\.csv counts 4 samples} $output]
} -result {1 1}

test sigma-disagrees {samples that do not give the table's sigma fail} -body {
    set folder [case_folder sigma_disagrees]
    replace_in [file join $folder butterfly_300_sf_hot spec values.csv] "12.909944487358056" "25.819888974716112"
    lassign [check_runs $folder] status output
    list $status [regexp {error: .*sigma of 12\.910 mV, values\.csv 25\.820 mV} $output]
} -result {1 1}

test missing-commit {runs without the record of their commit fail} -body {
    set folder [case_folder missing_commit]
    file delete [file join $folder runs.log]
    lassign [check_runs $folder] status output
    list $status [regexp {error: no record of the runs' commit} $output]
} -result {1 1}

cleanupTests
