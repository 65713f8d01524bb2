# sram64x4 test pattern

namespace eval pattern {
    variable period_ns 20.0
    variable first_edge_ns 20.0
    variable edge_ns 0.2

    # words of the active and disturb runs
    variable active_address 21
    variable active_data 5
    variable disturb_row 9
}

# read the word list
proc pattern::read_words {path} {
    if {![file readable $path]} {
        error "pattern: cannot read word list '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set words {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is digit -strict $line] || $line > 63} {
            error "pattern: $path line $line_number: '$line' is not an address from 0 to 63"
        }
        lappend words [scan $line %d]
    }
    check_words $words $path
    return $words
}

# check one word a row in row order, each position four times
proc pattern::check_words {words path} {
    if {[llength $words] != 16} {
        error "pattern: $path holds [llength $words] words, not 16"
    }
    set expected_row 0
    foreach word $words {
        set row [expr {$word >> 2}]
        set position [expr {$word & 3}]
        if {$row != $expected_row} {
            error "pattern: $path has a word in row $row where row $expected_row is due"
        }
        incr expected_row
        incr uses($position)
    }
    foreach position {0 1 2 3} {
        if {![info exists uses($position)] || $uses($position) != 4} {
            error "pattern: $path does not use column position $position exactly four times"
        }
    }
}

# checkerboard data of a row
proc pattern::row_data {row} {
    if {$row % 2 == 0} {
        return 5
    }
    return 10
}

# list the 64 operations
# Each operation is {cycle kind address data}, kind w or r. The inverse pass
# runs in descending row order, so every read after the first moves every bit.
proc pattern::checkerboard {words} {
    set by_row $words
    set operations {}
    set cycle 0
    foreach word $by_row {
        lappend operations [list $cycle w $word [row_data [expr {$word >> 2}]]]
        incr cycle
    }
    foreach word $by_row {
        lappend operations [list $cycle r $word [row_data [expr {$word >> 2}]]]
        incr cycle
    }
    foreach word [lreverse $by_row] {
        lappend operations [list $cycle w $word [expr {15 ^ [row_data [expr {$word >> 2}]]}]]
        incr cycle
    }
    foreach word [lreverse $by_row] {
        lappend operations [list $cycle r $word [expr {15 ^ [row_data [expr {$word >> 2}]]}]]
        incr cycle
    }
    return $operations
}

# alternate writes and reads for supply current
# Writes go to one word and reads to its complement address, and the data
# pins carry the complement of the written word in reads, so every address
# and data pin changes at every cycle boundary. A read's data field is
# therefore its din level, not the word that it returns.
proc pattern::active {count} {
    variable active_address
    variable active_data
    set operations {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        if {$cycle % 2 == 0} {
            lappend operations [list $cycle w $active_address $active_data]
        } else {
            lappend operations [list $cycle r [expr {63 ^ $active_address}] [expr {15 ^ $active_data}]]
        }
    }
    return $operations
}

# background data of the disturb run
# Cells alternate along every row and every column, so each cell differs
# from its neighbours. Each word then holds 0 or 15.
proc pattern::background_bit {row column} {
    return [expr {($row + $column) % 2}]
}

proc pattern::background_word {row position} {
    set word 0
    for {set bit 0} {$bit < 4} {incr bit} {
        set word [expr {$word | ([background_bit $row [expr {4 * $bit + $position}]] << $bit)}]
    }
    return $word
}

# write one row word by word with its complement, reading the rest back
# After each write the other three words of the row are read twice, in
# turn, so a half-selected cell that flips during the write or a read that
# destroys its word shows in a later read. The last word written is read
# twice at the end, so every write is checked too.
proc pattern::disturb {} {
    variable disturb_row
    set row $disturb_row
    for {set position 0} {$position < 4} {incr position} {
        set stored($position) [background_word $row $position]
    }

    set operations {}
    set cycle 0
    for {set position 0} {$position < 4} {incr position} {
        set stored($position) [expr {15 ^ $stored($position)}]
        lappend operations [list $cycle w [expr {4 * $row + $position}] $stored($position)]
        incr cycle
        foreach pass {1 2} {
            for {set other 0} {$other < 4} {incr other} {
                if {$other != $position} {
                    lappend operations [list $cycle r [expr {4 * $row + $other}] $stored($other)]
                    incr cycle
                }
            }
        }
    }
    foreach pass {1 2} {
        lappend operations [list $cycle r [expr {4 * $row + 3}] $stored(3)]
        incr cycle
    }
    return $operations
}

# rising clock edge of a cycle, in ns
proc pattern::edge_ns {cycle} {
    variable period_ns
    variable first_edge_ns
    return [expr {$first_edge_ns + $cycle * $period_ns}]
}

# random data on every word, written and read in two shuffled orders
# Tcl's rand() is a fixed linear congruential generator, so a seed gives the
# same data and orders on every machine. Data are drawn first, word 0 to 63,
# then the write order, then the read order. Each read expects the word that
# its write stored.
proc pattern::random_words {seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "pattern: random seed '$seed' is not a positive integer"
    }
    expr {srand($seed)}

    # draw the data
    set data {}
    for {set word 0} {$word < 64} {incr word} {
        lappend data [expr {int(rand() * 16)}]
    }

    # shuffle both orders
    set write_order [shuffle_words]
    set read_order [shuffle_words]
    if {$write_order eq $read_order} {
        error "pattern: seed $seed gives the same write and read order"
    }

    # list the operations
    set operations {}
    set cycle 0
    foreach word $write_order {
        lappend operations [list $cycle w $word [lindex $data $word]]
        incr cycle
    }
    foreach word $read_order {
        lappend operations [list $cycle r $word [lindex $data $word]]
        incr cycle
    }
    return $operations
}

# shuffle the 64 addresses
# Fisher-Yates with the generator that the caller seeded.
proc pattern::shuffle_words {} {
    set words {}
    for {set word 0} {$word < 64} {incr word} {
        lappend words $word
    }
    for {set last 63} {$last > 0} {incr last -1} {
        set pick [expr {int(rand() * ($last + 1))}]
        set held [lindex $words $last]
        lset words $last [lindex $words $pick]
        lset words $pick $held
    }
    return $words
}

# keep the first writes and read back only their words
# The reads keep their order in the full list. A short run of this kind
# checks a deck end to end in a few cycles.
proc pattern::first_words {operations count} {
    set writes [lsearch -all -inline -index 1 $operations w]
    set kept [lrange $writes 0 [expr {$count - 1}]]
    set words [lmap operation $kept {lindex $operation 2}]
    set reads [lmap operation [lsearch -all -inline -index 1 $operations r] {
        expr {[lindex $operation 2] in $words ? $operation : [continue]}
    }]
    set result {}
    set cycle 0
    foreach operation [concat $kept $reads] {
        lset operation 0 $cycle
        lappend result $operation
        incr cycle
    }
    return $result
}

# read an operation list written by scripts/random_words.tcl
# Each read must expect the data last written to its word, so a list that
# has been edited out of step with its stimulus is caught here.
proc pattern::read_operations {path} {
    if {![file readable $path]} {
        error "pattern: cannot read operation list '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set operations {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "pattern: $where has [llength $fields] fields, not cycle, kind, address and data"
        }
        lassign $fields cycle kind address data
        if {![string is digit -strict $cycle] || [scan $cycle %d] != [llength $operations]} {
            error "pattern: $where: cycle '$cycle' is not [llength $operations]"
        }
        if {$kind ni {w r}} {
            error "pattern: $where: kind '$kind' is not w or r"
        }
        if {![string is digit -strict $address] || [scan $address %d] > 63} {
            error "pattern: $where: '$address' is not an address from 0 to 63"
        }
        if {![string is digit -strict $data] || [scan $data %d] > 15} {
            error "pattern: $where: '$data' is not data from 0 to 15"
        }
        set address [scan $address %d]
        set data [scan $data %d]
        if {$kind eq "w"} {
            set stored($address) $data
        } elseif {![info exists stored($address)]} {
            error "pattern: $where reads address $address before any write to it"
        } elseif {$stored($address) != $data} {
            error "pattern: $where expects $data from address $address, which holds $stored($address)"
        }
        lappend operations [list [llength $operations] $kind $address $data]
    }
    if {[llength $operations] == 0} {
        error "pattern: $path lists no operations"
    }
    return $operations
}
