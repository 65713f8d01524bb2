# Figures of the readwrite, droop and disturb benches

source [file join [file dirname [info script]] readwrite.tcl]
source [file join [file dirname [info script]] random_words.tcl]

proc fail {message} {
    puts stderr "readwrite_post: $message"
    exit 1
}

# pick the pattern and the file that its decks write
set runs {checkerboard readwrite.dat disturb disturb.dat random_words random_words.dat}
if {$argc > 1} {
    fail "usage: tclsh tcl/readwrite_post.tcl ?checkerboard|disturb|random_words?"
}
set pattern_name [expr {$argc == 1 ? [lindex $argv 0] : "checkerboard"}]
if {![dict exists $runs $pattern_name]} {
    fail "unknown pattern '$pattern_name', expected one of: [dict keys $runs]"
}

# find the run and its supply
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
}

# load the run
set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    if {$pattern_name eq "checkerboard"} {
        set words [pattern::read_words [file join $root benches pattern.txt]]
        set operations [pattern::checkerboard $words]
    } elseif {$pattern_name eq "random_words"} {
        set operations [pattern::read_operations [file join $root benches random_words.txt]]
        random_words::check_stimulus [file join $env(SIGNOFF_DIR) run.sp] $operations
    } else {
        set operations [pattern::disturb]
    }
    set path [file join $env(SIGNOFF_DIR) [dict get $runs $pattern_name]]
    puts "readwrite_post: loading $path"
    set table [waveform::load $path]
    set result [readwrite::analyze $table $operations $vdd]
} message]} {
    fail $message
}

# print the figures
foreach line [dict get $result messages] {
    puts "readwrite_post: $line"
}
puts "words_ok = [dict get $result words_ok]"
puts "reads_ok = [dict get $result reads_ok]"
puts [format "wl_leak_max_mv = %.1f" [dict get $result wl_leak_max_mv]]
puts [format "tail_on_v = %.3f" [dict get $result tail_on_v]]
if {[dict exists $result split_mv]} {
    puts [format "split_mv = %.1f" [dict get $result split_mv]]
    puts [format "sae_split_mv = %.1f" [dict get $result sae_split_mv]]
} else {
    puts "readwrite_post: no split_mv, sense enable missed [dict get $result sense_failures] reads"
}
if {[dict exists $result decision_after_wordline_ns]} {
    puts [format "decision_after_wordline_ns = %.3f" [dict get $result decision_after_wordline_ns]]
}
if {[dict exists $result access_ns]} {
    puts [format "access_ns = %.3f" [dict get $result access_ns]]
} else {
    puts "readwrite_post: no access_ns, [dict get $result access_failures] output edges never came"
}
if {[dict exists $result precharge_margin_ns]} {
    puts [format "precharge_margin_ns = %.3f" [dict get $result precharge_margin_ns]]
} else {
    puts "readwrite_post: no precharge_margin_ns, [dict get $result precharge_failures] cycles without a falling word line or pch_b"
}

# print the failing words and the reads of least split
if {$pattern_name eq "random_words"} {
    if {[catch {
        set records [random_words::read_records $table $operations $vdd]
        set ranked [random_words::least_splits $records 5]
        set column_ranked [random_words::least_splits $records 1 15]
    } message]} {
        fail $message
    }
    set failures [random_words::failing_words $records]
    puts "failing_words = [llength $failures]"
    foreach failure $failures {
        lassign $failure address expected got
        puts [format "readwrite_post: failing word: address %d, expected %x, read %x" $address $expected $got]
    }
    puts "readwrite_post: reads of least latch-node split, with the read before each"
    foreach line [random_words::history_lines $ranked] {
        puts "readwrite_post: $line"
    }
    puts "readwrite_post: read of least latch-node split on column 15, beside the replica column"
    foreach line [random_words::history_lines $column_ranked] {
        puts "readwrite_post: $line"
    }
}
