# Tests of the stimulus writer

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl pattern.tcl]
source [file join $root tcl stimulus.tcl]
set script [file join $root scripts stimulus.tcl]
set pattern_file [file join $root benches pattern.txt]

# write every stimulus file into a fresh folder and return it
proc written {} {
    set folder [file join [tcltest::temporaryDirectory] stimulus_out]
    file delete -force $folder
    file mkdir $folder
    exec tclsh $::script $::pattern_file $folder
    return $folder
}

# read every level source of a file as V<pin>_in -> {time_ns level ...}
proc read_sources {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sources [dict create]
    set name ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^V(\w+)_level (\w+)_level 0 PWL\($} $line -> pin node] && $pin eq $node} {
            set name V${pin}_in
            dict set sources $name {}
        } elseif {$line eq "+ )"} {
            set name ""
        } elseif {$name ne "" && [regexp {^\+ ([0-9.]+)n? (1|0)$} $line -> time level]} {
            dict lappend sources $name $time $level
        }
    }
    return $sources
}

# list the pins that an input driver file scales, each as V<pin>_in
proc driven_pins {path pattern} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pins {}
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line -> pin node level] && $pin eq $node && $pin eq $level} {
            lappend pins V${pin}_in
        }
    }
    return [lsort $pins]
}

# value of a piecewise-linear source at a time in ns
proc value_at {points time} {
    set value [lindex $points 1]
    foreach {t0 v0} $points {
        if {$t0 <= $time} {
            set value $v0
        }
    }
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 ne "" && $time > $t0 && $time < $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $value
}

# level of each input in one operation
proc levels {operation} {
    lassign $operation cycle kind word data
    set result [dict create Vcen_in 0 Vwen_in [expr {$kind eq "r"}]]
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set result Vaddr${bit}_in [expr {($word >> $bit) & 1}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set result Vdin${bit}_in [expr {($data >> $bit) & 1}]
    }
    return $result
}

set operations [pattern::checkerboard [pattern::read_words $pattern_file]]

test window-inside {every input holds its level from 0.5 ns before to 0.5 ns after each edge} -body {
    set sources [read_sources [file join [written] checkerboard.spice]]
    set wrong 0
    foreach operation $operations {
        set edge [pattern::edge_ns [lindex $operation 0]]
        dict for {name level} [levels $operation] {
            foreach time [list [expr {$edge - 0.5}] $edge [expr {$edge + 0.5}]] {
                if {abs([value_at [dict get $sources $name] $time] - $level) > 1e-9} {
                    incr wrong
                }
            }
        }
    }
    set wrong
} -result 0

test window-setup {every input carries the other level until 0.7 ns before each edge} -body {
    set sources [read_sources [file join [written] checkerboard.spice]]
    set wrong 0
    foreach operation [lrange $operations 1 end] {
        set edge [pattern::edge_ns [lindex $operation 0]]
        dict for {name level} [levels $operation] {
            if {abs([value_at [dict get $sources $name] [expr {$edge - 0.7}]] - (1 - $level)) > 1e-9} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

test window-hold {cen leaves its level 0.7 ns after every edge but the last} -body {
    set points [dict get [read_sources [file join [written] checkerboard.spice]] Vcen_in]
    set wrong 0
    foreach operation [lrange $operations 0 end-1] {
        set edge [pattern::edge_ns [lindex $operation 0]]
        if {[value_at $points [expr {$edge + 0.7}]] != 1} {
            incr wrong
        }
    }
    set wrong
} -result 0

test mid-cycle {the alternating stimulus changes inputs only at falling edges} -body {
    set sources [read_sources [file join [written] alternate.spice]]
    set wrong 0
    dict for {name points} $sources {
        if {$name eq "Vclk_in"} {
            continue
        }
        foreach {time level} [lrange $points 2 end] {
            set offset [expr {fmod($time - 10.0 + 0.1, 20.0)}]
            if {$offset > 0.2 + 1e-6} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

test pins {every file drives all 13 input pins} -body {
    set folder [written]
    lmap name {checkerboard alternate disturb} {
        llength [dict keys [read_sources [file join $folder $name.spice]]]
    }
} -result {13 13 13}

test drivers {both driver files scale every level source, once} -body {
    set levels [lsort [dict keys [read_sources [file join [written] checkerboard.spice]]]]
    set fixed [driven_pins [file join $root benches inputs_fixed.spice] \
        {^E(\w+)_in (\w+)_in 0 (\w+)_level 0 \{vdd\}$}]
    set rail [driven_pins [file join $root benches inputs_rail.spice] \
        {^E(\w+)_in (\w+)_in 0 POLY\(2\) (\w+)_level 0 input_high 0 0 0 0 0 1$}]
    list [expr {$fixed eq $levels}] [expr {$rail eq $levels}]
} -result {1 1}

# check the active pattern
test active-1 {every address and data bit and wen change at every cycle boundary} -body {
    set active [pattern::active 18]
    set still 0
    foreach previous [lrange $active 0 end-1] next [lrange $active 1 end] {
        if {[lindex $previous 1] eq [lindex $next 1]} {
            incr still
        }
        if {([lindex $previous 2] ^ [lindex $next 2]) != 63} {
            incr still
        }
        if {([lindex $previous 3] ^ [lindex $next 3]) != 15} {
            incr still
        }
    }
    list [llength $active] $still
} -result {18 0}

test active-2 {no read goes to the word written in the cycle before} -body {
    set active [pattern::active 18]
    set same 0
    foreach previous [lrange $active 0 end-1] next [lrange $active 1 end] {
        if {[lindex $next 1] eq "r" && [lindex $next 2] == [lindex $previous 2]} {
            incr same
        }
    }
    set same
} -result 0

test active-pins {in the active stimulus every address and data pin moves between cycles} -body {
    set sources [read_sources [file join [written] alternate.spice]]
    set still 0
    set cycles 0
    for {set cycle 0} {[pattern::edge_ns [expr {$cycle + 1}]] < 380} {incr cycle} {
        incr cycles
        set edge [pattern::edge_ns $cycle]
        foreach name {Vwen_in Vaddr0_in Vaddr1_in Vaddr2_in Vaddr3_in Vaddr4_in Vaddr5_in
                      Vdin0_in Vdin1_in Vdin2_in Vdin3_in} {
            set points [dict get $sources $name]
            if {[value_at $points $edge] == [value_at $points [expr {$edge + 20}]]} {
                incr still
            }
        }
    }
    list $cycles $still
} -result {17 0}

test disturb-window {the disturb stimulus holds every level inside its window} -body {
    set sources [read_sources [file join [written] disturb.spice]]
    set wrong 0
    foreach operation [pattern::disturb] {
        set edge [pattern::edge_ns [lindex $operation 0]]
        dict for {name level} [levels $operation] {
            foreach time [list [expr {$edge - 0.5}] $edge [expr {$edge + 0.5}]] {
                if {abs([value_at [dict get $sources $name] $time] - $level) > 1e-9} {
                    incr wrong
                }
            }
        }
    }
    set wrong
} -result 0

# count the level changes of a source and those not launched by an edge
# A launched change ramps from the close of the input window after an edge.
proc changes {points} {
    set count 0
    set misplaced 0
    set launch [expr {$pattern::first_edge_ns + $stimulus::hold_ns + $pattern::edge_ns / 2.0}]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq "" || $v0 == $v1} {
            continue
        }
        incr count
        set offset [expr {fmod(($t0 + $t1) / 2.0 - $launch, $pattern::period_ns)}]
        if {abs($offset) > 1e-6 && abs($offset - $pattern::period_ns) > 1e-6} {
            incr misplaced
        }
    }
    return [list $count $misplaced]
}

test launch-levels {the droop stimulus holds the checkerboard's level through each input window} -body {
    set sources [read_sources [file join [written] checkerboard_launch.spice]]
    set wrong 0
    foreach operation $operations {
        set edge [pattern::edge_ns [lindex $operation 0]]
        dict for {name level} [levels $operation] {
            foreach time [list [expr {$edge - 19.2}] [expr {$edge - 0.5}] $edge [expr {$edge + 0.5}]] {
                if {$time < 0} {
                    continue
                }
                if {abs([value_at [dict get $sources $name] $time] - $level) > 1e-9} {
                    incr wrong
                }
            }
        }
    }
    set wrong
} -result 0

test launch-once {the droop stimulus changes an input only where its level changes, as the window closes} -body {
    set sources [read_sources [file join [written] checkerboard_launch.spice]]
    set expected 0
    set last_levels [levels [lindex $operations 0]]
    foreach operation [lrange $operations 1 end] {
        dict for {name level} [levels $operation] {
            if {$level != [dict get $last_levels $name]} {
                incr expected
            }
        }
        set last_levels [levels $operation]
    }
    # cen rises after the last cycle, which disables the macro
    incr expected
    set count 0
    set misplaced 0
    dict for {name points} $sources {
        if {$name eq "Vclk_in"} {
            continue
        }
        lassign [changes $points] changed away
        incr count $changed
        incr misplaced $away
    }
    list [expr {$count == $expected}] $misplaced [expr {$expected > 64}]
} -result {1 0 1}

test window-not-launched {the readwrite stimulus, which also changes before each edge, is told apart} -body {
    set sources [read_sources [file join [written] checkerboard.spice]]
    lindex [changes [dict get $sources Vcen_in]] 1
} -match regexp -result {^[1-9][0-9]*$}

test disturb-once {the disturb stimulus changes its inputs only as the window closes} -body {
    set sources [read_sources [file join [written] disturb.spice]]
    set misplaced 0
    dict for {name points} $sources {
        if {$name ne "Vclk_in"} {
            incr misplaced [lindex [changes $points] 1]
        }
    }
    set misplaced
} -result 0

test background {the disturb background sets both nodes of every cell to the pattern} -body {
    set channel [open [file join [written] disturb_ic.spice] r]
    set text [read $channel]
    close $channel
    set cells 0
    set wrong 0
    foreach {line row column q row_b column_b qb} [regexp -all -inline -line \
        {^\.ic v\(xsram\.xarray\.q_(\d+)_(\d+)\)=(\S+) v\(xsram\.xarray\.qb_(\d+)_(\d+)\)=(\S+)$} $text] {
        incr cells
        set bit [pattern::background_bit $row $column]
        set expected [expr {$bit ? [list "{vdd}" 0] : [list 0 "{vdd}"]}]
        if {[list $q $qb] ne $expected || $row_b != $row || $column_b != $column} {
            incr wrong
        }
        set seen($row,$column) 1
    }
    list $cells [array size seen] $wrong
} -result {256 256 0}

test committed {the committed stimulus files are what the script writes} -body {
    set folder [written]
    lmap name {checkerboard.spice checkerboard_launch.spice alternate.spice disturb.spice disturb_ic.spice} {
        set channel [open [file join $folder $name] r]
        set fresh [read $channel]
        close $channel
        set channel [open [file join $::root benches $name] r]
        set committed [read $channel]
        close $channel
        expr {$fresh eq $committed}
    }
} -result {1 1 1 1 1}

test usage {no arguments print the usage} -body {
    list [catch {exec tclsh $script} message] [string match "usage:*" $message]
} -result {1 1}

test no-folder {a missing output folder fails with its name} -body {
    list [catch {exec tclsh $script $pattern_file [file join [tcltest::temporaryDirectory] nowhere]} message] \
        [string match "*nowhere*does not exist*" $message]
} -result {1 1}

test bad-pattern {a bad word list fails with the reader's message} -body {
    set folder [written]
    list [catch {exec tclsh $script [file join $root tests cases pattern_bad_address.txt] $folder} message] \
        [string match "*not an address*" $message]
} -result {1 1}

file delete -force [file join [tcltest::temporaryDirectory] stimulus_out]
cleanupTests
