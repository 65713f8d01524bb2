# Tests of the flow's report and parameter readers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bist_flow]
set work [file join $root build tests bist_flow]
source [file join $root tcl flow_reports.tcl]

proc case_text {name} {
    flow::read_text [file join $::cases $name] "test case"
}

# copy the test parameter folder, with FILE changed to TEXT or left out
proc params_folder {name {file ""} {text ""}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::cases params] $folder
    if {$file ne ""} {
        set path [file join $folder $file]
        if {$text eq ""} {
            file delete $path
        } else {
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

# a report section with one path a group, each {group corner slack state}
proc report {section paths} {
    set text "\n==========\n$section\n----------\n"
    foreach path $paths {
        lassign $path group corner slack state
        append text "Startpoint: a (input port clocked by clk)\nEndpoint: b\nPath Group: $group\n"
        append text "Path Type: max\nCorner: $corner\n\n    1.00   data arrival time\n"
        append text "-----\n    $slack   slack ($state)\n\n\n"
    }
    append text "==========\nfinish report_checks -unconstrained\n"
}

# run bist_flow.tcl and return its exit code and output
proc bist_flow {args} {
    set code [catch {exec tclsh [file join $::root scripts bist_flow.tcl] {*}$args 2>@1} output options]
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

# model parameters

test access-sum {the access time is the sum of the three segments} -body {
    format %.3f [flow::access_ns [flow::read_params [file join $cases params ss_cold.txt]]]
} -result 2.900

test access-bounds {the slowest corner bounds setup and the fastest hold} -body {
    set bounds [flow::access_bounds [file join $cases params]]
    list [format %.3f [dict get $bounds max]] [dict get $bounds max_corner] \
        [format %.3f [dict get $bounds min]] [dict get $bounds min_corner]
} -result {2.900 ss_cold 1.400 ff_hot}

test access-bounds-swapped {the bounds follow the figures, not the corner names} -body {
    set folder [params_folder swapped tt.txt "corner tt\nclk_to_wle_ns 2.0\nwle_to_sae_ns 1.0\nsae_to_dout_ns 0.5\n"]
    set path [file join $folder ss_cold.txt]
    set channel [open $path w]
    puts $channel "corner ss_cold\nclk_to_wle_ns 0.2\nwle_to_sae_ns 0.3\nsae_to_dout_ns 0.4"
    close $channel
    set bounds [flow::access_bounds $folder]
    list [format %.3f [dict get $bounds max]] [dict get $bounds max_corner] \
        [format %.3f [dict get $bounds min]] [dict get $bounds min_corner]
} -result {3.500 tt 0.900 ss_cold}

test params-missing-corner {a corner without a file fails with its name} -body {
    flow::access_bounds [params_folder missing ff_hot.txt]
} -returnCodes error -match glob -result {*no model parameters for corner ff_hot*}

test params-missing-folder {a missing folder fails} -body {
    flow::access_bounds [file join $work nothing_here]
} -returnCodes error -match glob -result {no model parameter folder*}

test params-missing-key {a file without a segment fails} -body {
    flow::read_params [file join [params_folder no_key tt.txt "clk_to_wle_ns 0.7\nsae_to_dout_ns 0.5\n"] tt.txt]
} -returnCodes error -match glob -result {*no wle_to_sae_ns}

test params-garbled-line {a line that is not a key and a value fails} -body {
    flow::read_params [file join [params_folder garbled tt.txt "clk_to_wle_ns 0.7 ns\n"] tt.txt]
} -returnCodes error -match glob -result {*line 1: expected 'key value'*}

test params-not-number {a segment that is not a number fails} -body {
    flow::read_params [file join [params_folder text tt.txt \
        "clk_to_wle_ns 0.7\nwle_to_sae_ns fast\nsae_to_dout_ns 0.5\n"] tt.txt]
} -returnCodes error -match glob -result {*wle_to_sae_ns is 'fast'*}

test params-twice {a key given twice fails} -body {
    flow::read_params [file join [params_folder twice tt.txt \
        "clk_to_wle_ns 0.7\nwle_to_sae_ns 0.6\nsae_to_dout_ns 0.5\nwle_to_sae_ns 0.1\n"] tt.txt]
} -returnCodes error -match glob -result {*line 4: wle_to_sae_ns is given twice}

test params-wrong-corner {a file that names another corner fails} -body {
    flow::access_bounds [params_folder wrong_corner fs_cold.txt \
        "corner sf_hot\nclk_to_wle_ns 0.7\nwle_to_sae_ns 0.6\nsae_to_dout_ns 0.5\n"]
} -returnCodes error -match glob -result {*says corner sf_hot, expected fs_cold}

# flow reports

test slack-known {the worst setup and hold paths of a final report} -body {
    set text [case_text finish_report.rpt]
    list [flow::path_slack $text "finish report_checks -path_delay max"] \
        [flow::path_slack $text "finish report_checks -path_delay min"]
} -result {{4.71 slow} {0.15 fast}}

test slack-both-orders {the least slack wins in either order of the groups} -body {
    set paths {{clk slow 7.10 MET} {asynchronous fast 2.50 MET}}
    list [flow::path_slack [report "finish report_checks -path_delay max" $paths] "finish report_checks -path_delay max"] \
        [flow::path_slack [report "finish report_checks -path_delay max" [lreverse $paths]] "finish report_checks -path_delay max"]
} -result {{2.50 fast} {2.50 fast}}

test slack-negative {a violated path gives its negative slack} -body {
    flow::path_slack [report "finish report_checks -path_delay min" {{clk fast -0.12 VIOLATED} {clk slow 0.30 MET}}] \
        "finish report_checks -path_delay min"
} -result {-0.12 fast}

test slack-sign-mismatch {a negative slack reported as met fails} -body {
    flow::path_slack [report "finish report_checks -path_delay min" {{clk fast -0.12 MET}}] \
        "finish report_checks -path_delay min"
} -returnCodes error -match glob -result {*gives slack -0.12 as MET}

test slack-missing-section {a report without the section fails} -body {
    flow::path_slack [case_text route.txt] "finish report_checks -path_delay max"
} -returnCodes error -result {no section 'finish report_checks -path_delay max'}

test slack-no-path {a section without paths fails} -body {
    flow::path_slack [report "finish report_checks -path_delay max" {}] "finish report_checks -path_delay max"
} -returnCodes error -match glob -result {*holds no path}

test slack-garbled {a path whose slack line is cut fails} -body {
    set text [string map {"slack (MET)" "slack"} [case_text finish_report.rpt]]
    flow::path_slack $text "finish report_checks -path_delay max"
} -returnCodes error -match glob -result {*holds 0 slack lines, expected one}

test violations-last {the router's last count is taken} -body {
    flow::route_violations [case_text route.txt]
} -result 0

test violations-missing {a log without a count fails} -body {
    flow::route_violations [case_text final_report.txt]
} -returnCodes error -match glob -result {no violation count*}

test area-known {the placed cell area of the final report} -body {
    flow::cell_area [case_text final_report.txt]
} -result 2074

test area-garbled {an area that is not a number fails} -body {
    flow::cell_area [string map {"2074 um^2" "n/a um^2"} [case_text final_report.txt]]
} -returnCodes error -match glob -result {no 'Design area' line*}

test derates-known {both derates of the final constraints} -body {
    flow::derates [case_text final_constraints.sdc]
} -result {early 0.9500 late 1.0500}

# the script itself

test script-no-params {the flow stops before it starts without parameter files} -body {
    lassign [bist_flow -params [file join $work nothing_here] -out [file join $work run]] status output
    list $status [string match "*error: no model parameter folder*nothing_here*" $output] \
        [file exists [file join $work run]]
} -result {1 1 0}

test script-garbled-params {a garbled parameter file stops the flow} -body {
    set folder [params_folder script_garbled sf_hot.txt "clk_to_wle_ns 0.7\nwle_to_sae_ns\nsae_to_dout_ns 0.5\n"]
    lassign [bist_flow -params $folder -out [file join $work run]] status output
    list $status [string match "*error:*sf_hot.txt line 2*" $output]
} -result {1 1}

test script-out-outside-build {a work folder outside build/ is refused before anything is deleted} -body {
    set outside [file join $root not_build flow]
    lassign [bist_flow -params [file join $work nothing_here] -out $outside] status output
    list $status [string match "*error: the work folder*is not a folder under*" $output] \
        [file exists [file join $root not_build]]
} -result {1 1 0}

test script-bad-option {an unknown option fails} -body {
    lassign [bist_flow -corner slow] status output
    list $status [string match "usage:*" $output]
} -result {2 1}

cleanupTests
