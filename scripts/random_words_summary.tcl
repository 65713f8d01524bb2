# sram64x4 random words summary

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/random_words_summary.tcl RUN_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    puts stderr "random_words_summary: run folder '$folder' does not exist"
    exit 2
}

set corners {tt ss_cold ff_hot sf_hot fs_cold}
set figures {words_ok reads_ok failing_words split_mv sae_split_mv access_ns}

proc file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# read one corner's post log
# The result holds the figures, the failing words and the first line of
# the history table, or an error naming what is missing.
proc corner_result {folder corner} {
    set paths [glob -nocomplain [file join $folder $corner spec * $corner post.log]]
    if {[llength $paths] > 1} {
        error "more than one bench in [file join $folder $corner spec]"
    }
    set path [lindex $paths 0]
    if {$path eq "" || ![file readable $path]} {
        error "no post.log, so the run is still going or failed (see [file join $folder $corner.log])"
    }
    set result [dict create failures {} least {} column15 {}]
    set tables {}
    set table ""
    foreach line [split [file_text $path] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {failing word: address (\d+), expected (\w+), read (\w+)} $line -> address expected got]} {
            dict lappend result failures "$address ($expected, read $got)"
        } elseif {[regexp {^readwrite_post:\s+rank } $line]} {
            set table [lindex {least column15} [llength $tables]]
            lappend tables $table
        } elseif {$table ne "" && [regexp {^readwrite_post:\s+1\s+(.*)$} $line -> fields]} {
            dict set result $table [regexp -all -inline {[^\s|]+} $fields]
        }
    }
    foreach name $::figures {
        if {![dict exists $result $name]} {
            error "$path has no $name"
        }
    }
    foreach table {least column15} {
        if {[llength [dict get $result $table]] != 14} {
            error "$path has no history line for its least split[expr {$table eq "column15" ? " on column 15" : ""}]"
        }
    }
    return $result
}

# describe the read of least split
proc least_text {fields} {
    lassign $fields cycle address data bit column value split \
        previous position previous_data previous_value opposite column_previous column_value
    set text "$split mV, cycle $cycle, word $address = $data, bit $bit (column $column) = $value"
    if {$previous eq "-"} {
        append text ", first read"
    } else {
        append text ", after word $previous = $previous_data (position $position, bit $bit = $previous_value"
        append text [expr {$opposite eq "yes" ? ", opposite)" : ", same)"}]
    }
    if {$column_previous ne "-"} {
        append text ", column last read by word $column_previous ($column_value)"
    }
    return $text
}

# print the table
set found 0
set bad 0
puts "| Corner | Commit | Words right | Reads right | split_mv | sae_split_mv | access_ns | Failing words | Least split read | Least split on column 15 |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    if {![file isdirectory [file join $folder $corner]]} {
        continue
    }
    incr found
    set commit_path [file join $folder $corner.commit]
    set commit [expr {[file readable $commit_path] ? [string map {"\n" " "} [string trim [file_text $commit_path]]] : "unknown"}]
    set commit [lindex [split $commit] 0][expr {[string match "*uncommitted*" $commit] ? " (uncommitted)" : ""}]
    if {[catch {corner_result $folder $corner} result]} {
        puts "| $corner | $commit | $result | | | | | | | |"
        incr bad
        continue
    }
    set failures [dict get $result failures]
    puts [format "| %s | %s | %s of 64 | %s of 64 | %s | %s | %s | %s | %s | %s |" $corner $commit \
        [dict get $result words_ok] [dict get $result reads_ok] [dict get $result split_mv] \
        [dict get $result sae_split_mv] [dict get $result access_ns] \
        [expr {[llength $failures] ? [join $failures ", "] : "none"}] [least_text [dict get $result least]] \
        [least_text [dict get $result column15]]]
    if {[dict get $result failing_words] != [llength $failures] || [dict get $result words_ok] != 64} {
        incr bad
    }
}
if {$found == 0} {
    puts stderr "random_words_summary: no corner folder in '$folder'"
    exit 1
}
puts "random_words_summary: $found corners, [expr {$found - $bad}] with every word right"
exit [expr {$bad > 0}]
