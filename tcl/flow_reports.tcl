# Macro timing and flow report readers

namespace eval flow {
    variable access_keys {clk_to_wle_ns wle_to_sae_ns sae_to_dout_ns}
    variable corners {tt ss_cold ff_hot sf_hot fs_cold}
}

proc flow::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Model parameters

# read one parameter file into a dict of key and value
proc flow::read_params {path} {
    variable access_keys
    set text [read_text $path "model parameter file"]
    set params [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path line $number: expected 'key value', got '$line'"
        }
        lassign $line key value
        if {[dict exists $params $key]} {
            error "$path line $number: $key is given twice"
        }
        dict set params $key $value
    }
    foreach key $access_keys {
        if {![dict exists $params $key]} {
            error "$path: no $key"
        }
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $key is '$value', not a positive number of ns"
        }
    }
    return $params
}

# sum the three segments of a read
proc flow::access_ns {params} {
    variable access_keys
    set sum 0.0
    foreach key $access_keys {
        set sum [expr {$sum + [dict get $params $key]}]
    }
    return $sum
}

# slowest and fastest access over every corner's file in a folder
proc flow::access_bounds {folder} {
    variable corners
    if {![file isdirectory $folder]} {
        error "no model parameter folder $folder"
    }
    set slow_corner ""
    set fast_corner ""
    foreach corner $corners {
        set path [file join $folder $corner.txt]
        if {![file isfile $path]} {
            error "no model parameters for corner $corner ($path)"
        }
        set params [read_params $path]
        if {[dict exists $params corner] && [dict get $params corner] ne $corner} {
            error "$path: says corner [dict get $params corner], expected $corner"
        }
        set access [access_ns $params]
        if {$slow_corner eq "" || $access > $slow} {
            set slow $access
            set slow_corner $corner
        }
        if {$fast_corner eq "" || $access < $fast} {
            set fast $access
            set fast_corner $corner
        }
    }
    return [dict create max $slow max_corner $slow_corner min $fast min_corner $fast_corner]
}

# Flow reports

# worst path of one report_checks section of a report_metrics file
# The section holds the worst path of each path group. Returns the least
# slack and the corner its path was timed at.
proc flow::path_slack {text section} {
    set start [string first "\n$section\n" $text]
    if {$start < 0} {
        error "no section '$section'"
    }
    set body [string range $text [expr {$start + [string length $section] + 2}] end]
    set end [string first "\n=====" $body]
    if {$end >= 0} {
        set body [string range $body 0 $end]
    }
    set paths [regsub -all -line {^Startpoint:} $body "\x01Startpoint:"]
    set worst ""
    foreach path [lrange [split $paths "\x01"] 1 end] {
        set slacks [regexp -all -inline -line {^\s*(-?[0-9]+\.?[0-9]*)\s+slack \((MET|VIOLATED)\)\s*$} $path]
        if {[llength $slacks] != 3} {
            error "a path in section '$section' holds [expr {[llength $slacks] / 3}] slack lines, expected one"
        }
        lassign $slacks -> slack state
        if {($slack < 0) != ($state eq "VIOLATED")} {
            error "section '$section' gives slack $slack as $state"
        }
        if {![regexp -line {^Corner:\s*(\S+)\s*$} $path -> corner]} {
            error "a path in section '$section' names no corner"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
            set worst_corner $corner
        }
    }
    if {$worst eq ""} {
        error "section '$section' holds no path"
    }
    return [list $worst $worst_corner]
}

# violations left by the detailed router, from its log
proc flow::route_violations {text} {
    set counts [regexp -all -inline {Number of violations = ([0-9]+)} $text]
    if {[llength $counts] == 0} {
        error "no violation count in the detailed-route log"
    }
    return [lindex $counts end]
}

# placed cell area from report_design_area
proc flow::cell_area {text} {
    set areas [regexp -all -inline -line {^Design area ([0-9]+\.?[0-9]*) um?\^2 [0-9.]+% utilization\.?$} $text]
    if {[llength $areas] == 0} {
        error "no 'Design area' line in the final report log"
    }
    return [lindex $areas end]
}

# timing derates as written out with the final constraints
proc flow::derates {text} {
    set found [dict create]
    foreach {-> early_late value} [regexp -all -inline -line {^set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*$} $text] {
        dict lappend found $early_late $value
    }
    return $found
}
