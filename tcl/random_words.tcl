# Random words reads and their histories

source [file join [file dirname [info script]] readwrite.tcl]

namespace eval random_words {
    variable pins {cen wen addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3}
}

# read the level sources of a deck as pin -> {time_ns level ...}
# Continuation lines are joined first, so the source may be typed out over
# many lines or, as in a signoff run folder, on one.
proc random_words::level_sources {path} {
    if {![file readable $path]} {
        error "random_words: cannot read deck '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [regsub -all {\n\+} $text " "]

    set sources [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*V(\w+)_level\s+(\w+)_level\s+0\s+PWL\((.*)\)\s*$} $line -> pin node body]} {
            continue
        }
        set pin [string tolower $pin]
        if {$pin ne [string tolower $node]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $body]
        if {[llength $fields] % 2 != 0} {
            error "random_words: the source of $pin in '$path' has an odd number of fields"
        }
        set points {}
        foreach {time level} $fields {
            if {![regexp -nocase {^([0-9.eE+-]+)(n?)$} $time -> number unit] || ![string is double -strict $number]} {
                error "random_words: the source of $pin in '$path' has a time '$time' that is not in ns"
            }
            if {$unit eq "" && $number != 0} {
                error "random_words: the source of $pin in '$path' has a time '$time' without its unit"
            }
            if {![string is double -strict $level]} {
                error "random_words: the source of $pin in '$path' has a level '$level' that is not a number"
            }
            lappend points $number $level
        }
        dict set sources $pin $points
    }
    return $sources
}

# level of a piecewise-linear source at a time in ns
proc random_words::level_at {points time} {
    set value [lindex $points 1]
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$time >= $t1} {
            set value $v1
        } elseif {$time >= $t0} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $value
}

# check that a deck drives the operations
# Every pin must sit at the operation's level at each rising edge, and the
# clock must rise once an operation, so a list out of step with its stimulus
# fails here instead of reporting wrong words.
proc random_words::check_stimulus {path operations} {
    variable pins
    set sources [level_sources $path]
    foreach pin [concat clk $pins] {
        if {![dict exists $sources $pin]} {
            error "random_words: '$path' has no level source for $pin"
        }
    }

    # count the clock edges
    set rises 0
    set previous 0
    foreach {time level} [dict get $sources clk] {
        if {$level > 0.5 && $previous <= 0.5} {
            incr rises
        }
        set previous $level
    }
    if {$rises != [llength $operations]} {
        error "random_words: '$path' clocks $rises cycles, the operation list has [llength $operations]"
    }

    # compare each pin at each edge
    foreach operation $operations {
        lassign $operation cycle kind address data
        set expected [dict create cen 0 wen [expr {$kind eq "r"}]]
        for {set bit 0} {$bit < 6} {incr bit} {
            dict set expected addr$bit [expr {($address >> $bit) & 1}]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set expected din$bit [expr {($data >> $bit) & 1}]
        }
        set edge [pattern::edge_ns $cycle]
        foreach pin $pins {
            set level [expr {[level_at [dict get $sources $pin] $edge] > 0.5}]
            if {$level != [dict get $expected $pin]} {
                error "random_words: '$path' drives $pin at $level in cycle $cycle, the operation list wants [dict get $expected $pin]"
            }
        }
    }
}

# measure every read
# Each record is a dict of cycle, address, data (expected), got (the word on
# dout 1 ns before the next edge, as readwrite::analyze strobes it) and
# splits, the four latch-node splits in mV where sae crosses the tail's
# level, signed so that a wrong sign reads negative. A read whose sae never
# rises has no splits.
proc random_words::read_records {table operations vdd} {
    set half [expr {$vdd / 2.0}]
    set tail_on [readwrite::tail_on_level $table]
    set records {}
    foreach operation $operations {
        lassign $operation cycle kind address data
        if {$kind ne "r"} {
            continue
        }
        set edge [expr {[pattern::edge_ns $cycle] * 1e-9}]
        set next_edge [expr {$edge + $pattern::period_ns * 1e-9}]

        # strobe the word
        set got 0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {[waveform::value_at $table [readwrite::dout $bit] [expr {$next_edge - 1e-9}]] > $half} {
                set got [expr {$got | (1 << $bit)}]
            }
        }

        # split where the tail starts to conduct
        set splits {}
        set decision [waveform::crossing $table $readwrite::sense $tail_on rise $edge $next_edge]
        if {$decision ne ""} {
            set splits [readwrite::splits $table $decision $data latch]
        }
        lappend records [dict create cycle $cycle address $address data $data got $got splits $splits]
    }
    if {[llength $records] == 0} {
        error "random_words: the operations hold no read"
    }
    return $records
}

# words read wrong, each as {address expected got}
proc random_words::failing_words {records} {
    set failures {}
    foreach record $records {
        if {[dict get $record got] != [dict get $record data]} {
            lappend failures [list [dict get $record address] [dict get $record data] [dict get $record got]]
        }
    }
    return $failures
}

# the reads and bits of least split, with their histories
# Every read fires all four sense amplifiers, so the previous read on a bit's
# sense amplifier is the read before it, whatever its column position. The
# previous read of the same column is given too. Each entry is a dict; the
# history keys are empty for the first read. A column limits the ranking to
# the reads of that column.
proc random_words::least_splits {records count {only_column ""}} {
    set entries {}
    set previous {}
    array set column_last {}
    foreach record $records {
        set address [dict get $record address]
        set data [dict get $record data]
        set position [expr {$address & 3}]
        set bit_index 0
        foreach split [dict get $record splits] {
            set bit $bit_index
            incr bit_index
            set value [expr {($data >> $bit) & 1}]
            set column [expr {4 * $bit + $position}]
            set entry [dict create cycle [dict get $record cycle] address $address data $data \
                bit $bit column $column value $value split_mv $split \
                previous_address "" previous_position "" previous_data "" previous_value "" opposite "" \
                column_previous_address "" column_previous_value ""]
            if {$previous ne ""} {
                set previous_address [dict get $previous address]
                set previous_data [dict get $previous data]
                set previous_value [expr {($previous_data >> $bit) & 1}]
                dict set entry previous_address $previous_address
                dict set entry previous_position [expr {$previous_address & 3}]
                dict set entry previous_data $previous_data
                dict set entry previous_value $previous_value
                dict set entry opposite [expr {$previous_value != $value}]
            }
            if {[info exists column_last($column)]} {
                lassign $column_last($column) column_address column_value
                dict set entry column_previous_address $column_address
                dict set entry column_previous_value $column_value
            }
            if {$only_column eq "" || $column == $only_column} {
                lappend entries $entry
            }
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            set column_last([expr {4 * $bit + $position}]) [list $address [expr {($data >> $bit) & 1}]]
        }
        set previous $record
    }
    if {[llength $entries] == 0} {
        if {$only_column ne ""} {
            error "random_words: no read of column $only_column has a split"
        }
        error "random_words: no read has a split, sense enable never rose"
    }
    return [lrange [lsort -real -increasing -index end [lmap entry $entries {
        list $entry [dict get $entry split_mv]
    }]] 0 [expr {$count - 1}]]
}

# format the history table
# Each line gives the read and bit, then the read before it (address,
# column position, data, this bit's value there, and whether that value was
# the opposite), then the last earlier read of the same column and the bit
# that it returned. A dash marks a read with no such history.
proc random_words::history_lines {ranked} {
    set lines [list [format "%4s %5s %7s %4s %3s %6s %5s %8s | %8s %8s %8s %8s %8s | %8s %8s" \
        rank cycle address data bit column value split_mv \
        previous position data value opposite column_previous value]]
    set rank 0
    foreach item $ranked {
        set entry [lindex $item 0]
        incr rank
        dict with entry {
            if {$previous_address eq ""} {
                set history [format "%8s %8s %8s %8s %8s" - - - - -]
            } else {
                set history [format "%8d %8d %8x %8d %8s" $previous_address $previous_position \
                    $previous_data $previous_value [expr {$opposite ? "yes" : "no"}]]
            }
            if {$column_previous_address eq ""} {
                set column_history [format "%8s %8s" - -]
            } else {
                set column_history [format "%8d %8d" $column_previous_address $column_previous_value]
            }
            lappend lines [format "%4d %5d %7d %4x %3d %6d %5d %8.1f | %s | %s" \
                $rank $cycle $address $data $bit $column $value $split_mv $history $column_history]
        }
    }
    return $lines
}
