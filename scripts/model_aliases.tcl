# sram64x4 address aliases against the bench pattern

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh scripts/model_aliases.tcl PATTERN_FILE PARAMETER_FILE WORK_FOLDER"
    exit 2
}
lassign $argv pattern_path parameters work_dir
foreach path [list $pattern_path $parameters] {
    if {![file readable $path]} {
        puts stderr "model_aliases: cannot read '$path'"
        exit 2
    }
}

# explain a miss from the words that the alias folds together
# Words that land on one cell are caught only when their data differ.
proc miss_reason {words bit level} {
    foreach word $words {
        set cell [expr {$level ? $word | (1 << $bit) : $word & ~(1 << $bit)}]
        lappend sharing($cell) $word
    }
    set shared {}
    foreach cell [lsort -integer [array names sharing]] {
        if {[llength $sharing($cell)] > 1} {
            lappend shared $sharing($cell)
        }
    }
    if {[llength $shared] == 0} {
        return "no two words of the list land on one cell, so each word is written and read through the same wrong cell"
    }
    set pairs {}
    set same_parity 1
    foreach group $shared {
        lappend pairs [join $group " and "]
        set parities {}
        foreach word $group {
            lappend parities [expr {($word >> 2) % 2}]
        }
        if {[llength [lsort -unique $parities]] > 1} {
            set same_parity 0
        }
    }
    if {$same_parity} {
        return "the words that land on one cell ([join $pairs {, }]) sit in rows of the same parity, so they hold the same checkerboard data in both passes"
    }
    return "the words that land on one cell ([join $pairs {, }]) are never read between writes of different data"
}

# run the checkerboard and its inverse on the model and on each alias
if {[catch {
    set words [pattern::read_words $pattern_path]
    set operations [pattern::checkerboard $words]
    set events [file join $work_dir checkerboard_events.txt]
    file mkdir $work_dir
    model::write_events $events $operations [pattern::edge_ns [llength $operations]]

    puts "model_aliases: checkerboard of [llength $words] words, [llength $operations] cycles, no alias"
    set text [model::run [file join $work_dir plain] $parameters $events]
    set wrong [model::wrong_reads [model::dout_events $text] $operations]
    if {[llength $wrong] > 0} {
        error "the model without an alias read [llength $wrong] words wrong: [lindex $wrong 0]"
    }

    set results {}
    for {set bit 0} {$bit < 6} {incr bit} {
        foreach level {0 1} {
            puts "model_aliases: addr\[$bit\] tied to $level"
            set text [model::run [file join $work_dir alias_${bit}_$level] $parameters $events \
                [list ALIAS_BIT=$bit ALIAS_LEVEL=$level]]
            set wrong [model::wrong_reads [model::dout_events $text] $operations]
            if {[llength $wrong] > 0} {
                lappend results [list $bit $level caught "[llength $wrong] reads wrong, first in cycle [lindex $wrong 0 0]"]
            } else {
                lappend results [list $bit $level missed [miss_reason $words $bit $level]]
            }
        }
    }
} message]} {
    puts stderr "model_aliases: $message"
    exit 1
}

# print the table
puts "| Alias | Result | Reason |"
puts "|---|---|---|"
foreach result $results {
    lassign $result bit level verdict reason
    puts "| addr\[$bit\] tied to $level | $verdict | $reason |"
}
set missed [llength [lsearch -all -index 2 $results missed]]
puts "model_aliases: [expr {[llength $results] - $missed}] of [llength $results] aliases caught, $missed missed"
