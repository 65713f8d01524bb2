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
