# Tests of the timed SystemVerilog model

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]
set cases [file join $root tests cases model]
set work [file join $root build tests model]
file mkdir $work

# run the model on a case and return its dout changes as "TIME BITS"
proc dout_changes {parameters events} {
    global cases work
    set text [model::run $work [file join $cases $parameters] [file join $cases $events]]
    set changes {}
    foreach event [model::dout_events $text] {
        lappend changes [join $event " "]
    }
    return $changes
}

# run the model on a parameter file expected to stop it
proc fatal_message {parameters} {
    global cases work
    set status [catch {model::run $work $parameters [file join $cases basic.txt]} message]
    if {!$status} {
        return "the model ran"
    }
    if {![regexp -line {sram64x4: .*$} $message line]} {
        return "no message from the model: $message"
    }
    return $line
}

# timing: 0.61 + 1.13 + 0.47 ns
test model-sum-1 {a read lands the sum of the three segments after its edge} -body {
    lindex [dout_changes params_known.txt basic.txt] 0
} -result {32.2100 1010}

test model-sum-2 {the model prints the segments in their order} -body {
    set text [model::run $work [file join $cases params_known.txt] [file join $cases basic.txt]]
    regexp -inline -line {access .*$} $text
} -result {{access 2.210 ns (0.610 + 1.130 + 0.470), split 150.0 mV against 84.4 mV}}

test model-sum-3 {doubling clk to wle moves the read by 0.61 ns} -body {
    lindex [dout_changes params_double_clk_to_wle.txt basic.txt] 0
} -result {32.8200 1010}

test model-sum-4 {doubling wle to sae moves the read by 1.13 ns} -body {
    lindex [dout_changes params_double_wle_to_sae.txt basic.txt] 0
} -result {33.3400 1010}

test model-sum-5 {doubling sae to dout moves the read by 0.47 ns} -body {
    lindex [dout_changes params_double_sae_to_dout.txt basic.txt] 0
} -result {32.6800 1010}

# function
test model-function-1 {write, read, a write and an idle cycle that leave dout alone, read, unwritten word} -body {
    dout_changes params_known.txt basic.txt
} -result {{32.2100 1010} {92.2100 0011} {112.2100 xxxx}}

test model-function-2 {standby current is the parameter} -body {
    set text [model::run $work [file join $cases params_known.txt] [file join $cases basic.txt]]
    regexp -inline -line {^standby_ua .*$} $text
} -result {{standby_ua 0.0896}}

test model-function-3 {a split below 6.4 sigma plus 30 mV makes every read unknown} -body {
    set text [model::run $work [file join $cases params_low_split.txt] [file join $cases basic.txt]]
    list [model::dout_events $text] [regexp -inline -line {every read gives x} $text]
} -result {{} {{every read gives x}}}

test model-function-4 {a split just above 6.4 sigma plus 30 mV reads every word} -body {
    dout_changes params_split_above_limit.txt basic.txt
} -result {{32.2100 1010} {92.2100 0011} {112.2100 xxxx}}

# input window
test model-window-1 {an address that moves 0.3 ns after the edge spoils the read} -body {
    dout_changes params_known.txt late_addr.txt
} -result {{32.2100 1001} {52.2100 xxxx}}

test model-window-2 {data that moves 0.2 ns before the edge spoils the written word alone} -body {
    dout_changes params_known.txt early_din.txt
} -result {{32.2100 0101} {72.2100 xxxx} {92.2100 0101}}

test model-window-3 {a write to an unknown address spoils every word} -body {
    dout_changes params_known.txt unknown_address.txt
} -result {{32.2100 0101} {72.2100 xxxx}}

test model-window-4 {an unknown enable in a read gives x and keeps the memory} -body {
    dout_changes params_known.txt unknown_enable.txt
} -result {{32.2100 0101} {52.2100 xxxx} {72.2100 0101}}

# parameter files
test model-parameters-1 {a missing file stops the model} -body {
    fatal_message [file join $cases no_such_file.txt]
} -match glob -result {*cannot open parameter file*no_such_file.txt*}

test model-parameters-2 {a unit glued to a number stops the model} -body {
    fatal_message [file join $cases params_garbled.txt]
} -match glob -result {*line 4: '0.61ns' is not a number*}

test model-parameters-3 {a missing key stops the model} -body {
    fatal_message [file join $cases params_missing_key.txt]
} -match glob -result {*has no key 'wle_to_sae_ns'*}

test model-parameters-4 {a key given twice stops the model} -body {
    fatal_message [file join $cases params_duplicate.txt]
} -match glob -result {*key 'split_mv' given twice*}

test model-parameters-5 {a line with two values stops the model} -body {
    fatal_message [file join $cases params_two_values.txt]
} -match glob -result {*expected 'key value'*}

test model-parameters-6 {an unknown key stops the model} -body {
    fatal_message [file join $cases params_unknown_key.txt]
} -match glob -result {*unknown key 'wle_to_dout_ns'*}

test model-parameters-7 {no plusarg stops the model} -body {
    set binary [file join $work model_events.vvp]
    model::run $work [file join $cases params_known.txt] [file join $cases basic.txt]
    catch {exec vvp -n $binary +events=[file join $cases basic.txt] 2>@1} message
    regexp -inline -line {sram64x4: .*$} $message
} -result {{sram64x4: no parameter file, give +sram64x4_params=PATH}}

# segments and split of the whole-macro read
# Each read is {cycle address data clk_to_wle_ns wle_to_sae_ns splits}, the
# splits in mV by bit on the latch nodes and positive when the bit reads
# right. The sense inputs are split 100 mV further. Edges are 0.1 ns long,
# and both pairs hold their split for the whole read. The tail probe reaches
# 100 nA a square at 0.6 V.
proc pwl_at {points time} {
    lassign [lindex $points 0] t0 v0
    if {$time <= $t0} {
        return $v0
    }
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc path_table {reads {sense_missing {}}} {
    set vdd 1.8
    set names {clk xsram.wle xsram.sae}
    set pairs {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend pairs sbl sblb 100 xsense$bit.latch xsense$bit.latchb 0
        lappend names xsram.xcolumns.sbl$bit xsram.xcolumns.sblb$bit
        lappend names xsram.xcolumns.xsense$bit.latch xsram.xcolumns.xsense$bit.latchb
    }
    foreach name $names {
        set points($name) {{0 0}}
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        foreach node [list sbl$bit sblb$bit xsense$bit.latch xsense$bit.latchb] {
            set points(xsram.xcolumns.$node) [list [list 0 $vdd]]
        }
    }
    foreach read $reads {
        lassign $read cycle address data clk_to_wle wle_to_sae splits
        set edge [pattern::edge_ns $cycle]
        set wordline [expr {$edge + $clk_to_wle}]
        set sense [expr {$wordline + $wle_to_sae}]
        foreach {name rise} [list clk $edge xsram.wle $wordline xsram.sae $sense] {
            lappend points($name) [list [expr {$rise - 0.05}] 0] [list [expr {$rise + 0.05}] $vdd] \
                [list [expr {$edge + 9.9}] $vdd] [list [expr {$edge + 10.0}] 0]
        }
        if {$cycle in $sense_missing} {
            set points(xsram.sae) [lrange $points(xsram.sae) 0 end-4]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            foreach {true_node complement_node extra} [list sbl$bit sblb$bit 100 xsense$bit.latch xsense$bit.latchb 0] {
                set low [expr {$vdd - ([lindex $splits $bit] + $extra) / 1000.0}]
                if {($data >> $bit) & 1} {
                    set levels [list $vdd $low]
                } else {
                    set levels [list $low $vdd]
                }
                foreach node [list $true_node $complement_node] level $levels {
                    lappend points(xsram.xcolumns.$node) [list [expr {$edge + 0.5}] $level] \
                        [list [expr {$edge + 15.0}] $level] [list [expr {$edge + 16.0}] $vdd]
                }
            }
        }
    }

    # tail probe, ramped before the first edge
    lappend names tail_gate tail_current
    set points(tail_gate) {{0 0.3} {18 0.9}}
    set points(tail_current) {}
    for {set step 0} {$step <= 180} {incr step} {
        set time [expr {$step * 0.1}]
        set level [expr {0.3 + 0.6 * $time / 18.0}]
        lappend points(tail_current) [list $time [expr {2.6667e-6 * 10 ** (($level - 0.6) / 0.08)}]]
    }
    set times {}
    foreach name $names {
        foreach point $points($name) {
            lappend times [lindex $point 0]
        }
    }
    lappend times 200.0
    set times [lsort -real -unique $times]
    set columns [list [lmap time $times {expr {$time * 1e-9}}]]
    set vectors [list time]
    foreach name $names {
        lappend vectors [expr {$name eq "tail_current" ? $name : "v($name)"}]
        lappend columns [lmap time $times {pwl_at $points($name) $time}]
    }
    return [waveform::from_columns $vectors $columns]
}

proc path_summary {path} {
    set worst [dict get $path worst]
    format "cycle %d bit %d split %.1f sae split %.1f clk_to_wle %.3f wle_to_sae %.3f" [dict get $worst cycle] \
        [dict get $worst bit] [dict get $worst split_mv] [dict get $worst sae_split_mv] \
        [dict get $worst clk_to_wle_ns] [dict get $worst wle_to_sae_ns]
}

set path_operations {{0 w 63 5} {1 w 59 10} {2 r 63 5} {3 r 59 10}}

test model-path-1 {the segments and split come from the read of the smallest split} -body {
    set table [path_table {{2 63 5 0.95 0.45 {200 240 200 290}} {3 59 10 0.94 0.44 {235 195 235 150}}}]
    path_summary [model::read_path $table $path_operations 1.8]
} -result {cycle 3 bit 3 split 150.0 sae split 250.0 clk_to_wle 0.940 wle_to_sae 0.440}

test model-path-2 {every read is listed with its own segments} -body {
    set table [path_table {{2 63 5 0.95 0.45 {200 240 200 290}} {3 59 10 0.94 0.44 {235 195 235 150}}}]
    lmap read [dict get [model::read_path $table $path_operations 1.8] reads] {
        format "%d %.3f %.3f %.1f %d" [dict get $read cycle] [dict get $read clk_to_wle_ns] \
            [dict get $read wle_to_sae_ns] [dict get $read split_mv] [dict get $read bit]
    }
} -result {{2 0.950 0.450 200.0 0} {3 0.940 0.440 150.0 3}}

test model-path-3 {a bit split the wrong way reads negative and is the smallest} -body {
    set table [path_table {{2 63 5 0.95 0.45 {200 -40 200 290}} {3 59 10 0.94 0.44 {235 195 235 150}}}]
    path_summary [model::read_path $table $path_operations 1.8]
} -result {cycle 2 bit 1 split -40.0 sae split 60.0 clk_to_wle 0.950 wle_to_sae 0.450}

test model-path-4 {a read whose sae never rises stops the measure} -body {
    set table [path_table {{2 63 5 0.95 0.45 {200 240 200 290}} {3 59 10 0.94 0.44 {235 195 235 150}}} {3}]
    list [catch {model::read_path $table $path_operations 1.8} message] $message
} -result {1 {model: sae never rose after wle in the read of cycle 3}}

test model-path-5 {operations without a read stop the measure} -body {
    set table [path_table {{2 63 5 0.95 0.45 {200 240 200 290}}}]
    list [catch {model::read_path $table {{0 w 63 5} {1 w 59 10}} 1.8} message] $message
} -result {1 {model: no read in the operations}}

# header of a mismatch sample
set nominal_header "* run at tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 25\n"

test model-header-1 {a sample's header switches mismatch on and carries its seed} -body {
    model::sample_header $nominal_header 17
} -result "* run at tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=17\n.temp 25\n"

test model-header-2 {the process switch and the rest of the header are left alone} -body {
    set text [model::sample_header $nominal_header 3]
    list [regexp -all -line {^\.param MC_PR_SWITCH=0$} $text] [regexp -all -line {^\.option seed=3$} $text] \
        [regexp -all -line {^\.param MC_MM_SWITCH=0$} $text]
} -result {1 1 0}

test model-header-3 {a header without the mismatch switch is refused} -body {
    list [catch {model::sample_header "* run at tt\n.option seed=1\n" 2} message] $message
} -result {1 {model: the header does not set MC_MM_SWITCH=0 exactly once}}

test model-header-4 {a header with two seeds is refused} -body {
    list [catch {model::sample_header "$nominal_header.option seed=5\n" 2} message] $message
} -result {1 {model: the header does not set one .option seed}}

test model-header-5 {a seed that is not a whole number from 1 is refused} -body {
    list [catch {model::sample_header $nominal_header 0} message] $message \
        [catch {model::sample_header $nominal_header x} other] $other
} -result {1 {model: seed '0' is not a whole number from 1} 1 {model: seed 'x' is not a whole number from 1}}

# address aliases of the bench pattern
# Only addr[2] is caught: the list holds one word a row, and rows 2k and
# 2k+1 alone share a column position with different data.
test model-aliases-1 {the checkerboard catches the aliases of addr[2] and misses the rest} -body {
    set output [exec tclsh [file join $root scripts model_aliases.tcl] [file join $root benches pattern.txt] \
        [file join $cases params_known.txt] [file join $work aliases]]
    set verdicts {}
    foreach {- alias verdict} [regexp -all -inline -line {^\| (addr\[\d\] tied to \d) \| (\w+) \|} $output] {
        lappend verdicts "$alias $verdict"
    }
    set verdicts
} -result {{addr[0] tied to 0 missed} {addr[0] tied to 1 missed} {addr[1] tied to 0 missed} {addr[1] tied to 1 missed} {addr[2] tied to 0 caught} {addr[2] tied to 1 caught} {addr[3] tied to 0 missed} {addr[3] tied to 1 missed} {addr[4] tied to 0 missed} {addr[4] tied to 1 missed} {addr[5] tied to 0 missed} {addr[5] tied to 1 missed}}

cleanupTests
