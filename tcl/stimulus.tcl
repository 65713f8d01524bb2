# Level sources of the bench stimulus

namespace eval stimulus {
    # input window of the pins around each rising edge
    variable setup_ns 0.5
    variable hold_ns 0.5
}

# format one PWL source
# Levels are 0 or 1 a cycle, and change at the falling edge before the cycle.
proc stimulus::pwl_source {pin levels final} {
    set half [expr {$pattern::edge_ns / 2.0}]
    set points [list "0 [stimulus::level_text [lindex $levels 0]]"]
    set previous [lindex $levels 0]
    set cycle 0
    foreach level [concat [lrange $levels 1 end] [list $final]] {
        incr cycle
        if {$level != $previous} {
            set change [expr {[pattern::edge_ns $cycle] - $pattern::period_ns / 2.0}]
            lappend points [format "%.3fn %s" [expr {$change - $half}] [stimulus::level_text $previous]]
            lappend points [format "%.3fn %s" [expr {$change + $half}] [stimulus::level_text $level]]
            set previous $level
        }
    }
    return [stimulus::format_source $pin $points]
}

# format one PWL source that holds each level only inside the input window
# The pins' window is 0.5 ns before to 0.5 ns after each rising edge. Each
# level is in place when the window opens and stays until it closes; between
# windows the input carries the complement of the next level, so every cycle
# tests setup and every cycle that repeats a level tests hold.
proc stimulus::window_source {pin levels final} {
    set edge $pattern::edge_ns
    set current [lindex $levels 0]
    set points [list "0 [stimulus::level_text $current]"]
    set cycles [llength $levels]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set level [lindex $levels $cycle]
        set opens [expr {[pattern::edge_ns $cycle] - $stimulus::setup_ns}]
        if {$level != $current} {
            lappend points [format "%.3fn %s" [expr {$opens - $edge}] [stimulus::level_text $current]]
            lappend points [format "%.3fn %s" $opens [stimulus::level_text $level]]
            set current $level
        }
        set gap [expr {$cycle + 1 < $cycles ? ![lindex $levels $cycle+1] : $final}]
        set closes [expr {[pattern::edge_ns $cycle] + $stimulus::hold_ns}]
        if {$gap != $current} {
            lappend points [format "%.3fn %s" $closes [stimulus::level_text $current]]
            lappend points [format "%.3fn %s" [expr {$closes + $edge}] [stimulus::level_text $gap]]
            set current $gap
        }
    }
    return [stimulus::format_source $pin $points]
}

# format one PWL source whose level is launched by the edge before its cycle
# Each level starts to change when the input window of the previous edge
# closes, as logic clocked on that edge would launch it, and holds through
# its own edge, so every cycle tests hold and none tests setup.
proc stimulus::launch_source {pin levels final} {
    set current [lindex $levels 0]
    set points [list "0 [stimulus::level_text $current]"]
    set cycles [llength $levels]
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set level [expr {$cycle < $cycles ? [lindex $levels $cycle] : $final}]
        if {$level == $current} {
            continue
        }
        set change [expr {[pattern::edge_ns [expr {$cycle - 1}]] + $stimulus::hold_ns}]
        lappend points [format "%.3fn %s" $change [stimulus::level_text $current]]
        lappend points [format "%.3fn %s" [expr {$change + $pattern::edge_ns}] [stimulus::level_text $level]]
        set current $level
    }
    return [stimulus::format_source $pin $points]
}

proc stimulus::level_text {level} {
    return [expr {$level ? "1" : "0"}]
}

# format the level source of a pin
proc stimulus::format_source {pin points} {
    set lines [list "V${pin}_level ${pin}_level 0 PWL("]
    foreach point $points {
        lappend lines "+ $point"
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

# format the clock
proc stimulus::clock_source {cycles} {
    set half [expr {$pattern::edge_ns / 2.0}]
    set points [list "0 0"]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set rise [pattern::edge_ns $cycle]
        set fall [expr {$rise + $pattern::period_ns / 2.0}]
        lappend points [format "%.3fn 0" [expr {$rise - $half}]]
        lappend points [format "%.3fn 1" [expr {$rise + $half}]]
        lappend points [format "%.3fn 1" [expr {$fall - $half}]]
        lappend points [format "%.3fn 0" [expr {$fall + $half}]]
    }
    return [stimulus::format_source clk $points]
}

# level sources of the clock and every pin for a list of operations
# Operations are {cycle kind address data}, every cycle enabled. SOURCE is
# window_source, launch_source or pwl_source, and the result holds one
# source a line.
proc stimulus::operation_sources {operations source} {
    if {$source ni {window_source launch_source pwl_source}} {
        error "stimulus: unknown source shape '$source'"
    }
    set cen {}
    set wen {}
    for {set bit 0} {$bit < 6} {incr bit} { set address($bit) {} }
    for {set bit 0} {$bit < 4} {incr bit} { set data($bit) {} }
    foreach operation $operations {
        lassign $operation cycle kind word value
        lappend cen 0
        lappend wen [expr {$kind eq "r"}]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend address($bit) [expr {($word >> $bit) & 1}]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend data($bit) [expr {($value >> $bit) & 1}]
        }
    }

    set lines [list [clock_source [llength $operations]]]
    lappend lines [$source cen $cen 1] [$source wen $wen [lindex $wen end]]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines [$source addr$bit $address($bit) [lindex $address($bit) end]]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines [$source din$bit $data($bit) [lindex $data($bit) end]]
    }
    return $lines
}
