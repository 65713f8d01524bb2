# Self-test logic through OpenROAD

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow_reports.tcl]

proc fail {message} {
    puts "bist_flow: error: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: tclsh scripts/bist_flow.tcl ?-params FOLDER? ?-out FOLDER?"
    exit 2
}

# read the options
set params_folder [file join $root model params]
set out [file join $root build bist_flow]
foreach {option value} $argv {
    switch -- $option {
        -params {set params_folder [file normalize $value]}
        -out {set out [file normalize $value]}
        default {usage}
    }
}
if {[llength $argv] % 2} {
    usage
}

# The work folder is emptied first, so it must lie under build/.
set build [file join $root build]
if {[string first "$build/" "$out/"] != 0 || $out eq $build} {
    fail "the work folder $out is not a folder under $build"
}

# check the tools
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}

# take the macro's access time from the model
puts "bist_flow: reading the macro's access time from $params_folder"
if {[catch {flow::access_bounds $params_folder} access]} {
    fail $access
}
dict with access {
    puts [format "bist_flow: access %.3f ns at %s bounds setup, %.3f ns at %s bounds hold" \
        $max $max_corner $min $min_corner]
}

# start from an empty folder
file delete -force $out
file mkdir $out
set env(WORK_HOME) $out
set env(DESIGN_CONFIG) [file join $root flow config.mk]
set env(PROJECT_ROOT) $root
set env(NUM_CORES) 2
set env(SRAM_ACCESS_MAX_NS) [dict get $access max]
set env(SRAM_ACCESS_MIN_NS) [dict get $access min]

# A make above this one would hand its jobserver and flags down to the flow.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# run the stages
set total [clock seconds]
foreach stage {synth floorplan place cts route finish} {
    puts "bist_flow: $stage"
    flush stdout
    set log [file join $out $stage.log]
    set start [clock seconds]
    set status [catch {exec make -C $env(FLOW_HOME) $stage >& $log} message]
    set seconds [expr {[clock seconds] - $start}]
    if {$status} {
        set lines [split [string trim [flow::read_text $log "make log"]] "\n"]
        puts [join [lrange $lines end-30 end] "\n"]
        fail "stage $stage failed after $seconds s, see $log"
    }
    puts "bist_flow: $stage done in $seconds s"
}
puts "bist_flow: flow done in [expr {[clock seconds] - $total}] s"

# read the reports
set logs [file join $out logs sky130hd sram64x4_bist base]
set reports [file join $out reports sky130hd sram64x4_bist base]
set results [file join $out results sky130hd sram64x4_bist base]
if {[catch {
    set derates [flow::derates [flow::read_text [file join $results 6_final.sdc] "final constraints"]]
    set report [flow::read_text [file join $reports 6_finish.rpt] "final timing report"]
    lassign [flow::path_slack $report "finish report_checks -path_delay max"] setup setup_corner
    lassign [flow::path_slack $report "finish report_checks -path_delay min"] hold hold_corner
    set violations [flow::route_violations [flow::read_text [file join $logs 5_2_route.log] "detailed-route log"]]
    set area [flow::cell_area [flow::read_text [file join $logs 6_report.log] "final report log"]]
} message]} {
    fail $message
}

# the derate must have reached the final constraints
foreach {early_late value} {early 0.95 late 1.05} {
    if {![dict exists $derates $early_late] || [lsearch -exact -real [dict get $derates $early_late] $value] < 0} {
        fail "the final constraints hold no $early_late derate of $value"
    }
}

# print the figures
puts "bist_flow: worst setup path timed at corner $setup_corner, worst hold path at corner $hold_corner"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
puts "cell_area_um2 = $area"
