# Tests of the disturb pattern and its figures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tcl readwrite.tcl]

# evaluate a piecewise-linear waveform at rising times in one pass, times in ns
proc pwl_walk {times points} {
    set column {}
    set index 0
    set last [expr {[llength $points] - 2}]
    foreach time $times {
        while {$index < $last && [lindex $points $index+2] < $time} {
            incr index 2
        }
        lassign [lrange $points $index $index+3] t0 v0 t1 v1
        if {$t1 eq "" || $time <= $t0} {
            lappend column $v0
        } elseif {$time >= $t1} {
            lappend column $v1
        } else {
            lappend column [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $column
}

# build a run of the operations in which each read gives its data
# A dict of cycle -> word in wrong replaces what the read of that cycle gives.
# Sense enable rises 1.5 ns and dout moves 2 ns after each read's edge, with
# a 100 mV split. The word line of each operation's row is high for 9 ns,
# and pch_b falls 0.5 ns after it.
proc synthetic_run {operations {wrong {}}} {
    set cycles [llength $operations]
    set end [expr {[pattern::edge_ns $cycles] + 1.0}]
    set times {}
    for {set step 0} {$step * 0.1 <= $end} {incr step} {
        lappend times [expr {$step * 0.1}]
    }

    set clock {0 0}
    set precharge {0 0}
    set sense {0 0}
    set dout_points [dict create 0 {0 0} 1 {0 0} 2 {0 0} 3 {0 0}]
    set sblb_points [dict create 0 {0 1.8} 1 {0 1.8} 2 {0 1.8} 3 {0 1.8}]
    set rows [dict create]
    set shown 0
    foreach operation $operations {
        lassign $operation cycle kind address data
        set edge [pattern::edge_ns $cycle]
        lappend clock [expr {$edge - 0.1}] 0 [expr {$edge + 0.1}] 1.8 \
            [expr {$edge + 9.9}] 1.8 [expr {$edge + 10.1}] 0
        lappend precharge [expr {$edge + 0.4}] 0 [expr {$edge + 0.6}] 1.8 \
            [expr {$edge + 10.0}] 1.8 [expr {$edge + 10.2}] 0
        dict lappend rows [expr {$address >> 2}] $edge
        if {$kind ne "r"} {
            continue
        }
        set got [expr {[dict exists $wrong $cycle] ? [dict get $wrong $cycle] : $data}]
        lappend sense [expr {$edge + 1.4}] 0 [expr {$edge + 1.6}] 1.8 \
            [expr {$edge + 9.9}] 1.8 [expr {$edge + 10.1}] 0
        for {set bit 0} {$bit < 4} {incr bit} {
            set before [expr {(($shown >> $bit) & 1) * 1.8}]
            set after [expr {(($got >> $bit) & 1) * 1.8}]
            dict lappend dout_points $bit [expr {$edge + 1.9}] $before [expr {$edge + 2.1}] $after
            set low [expr {(($data >> $bit) & 1) ? 1.7 : 1.9}]
            dict lappend sblb_points $bit [expr {$edge + 0.5}] 1.8 [expr {$edge + 1.0}] $low \
                [expr {$edge + 9.0}] $low [expr {$edge + 9.5}] 1.8
        }
        set shown $got
    }

    set names [list time v(clk) v(xsram.sae) v(xsram.pch_b)]
    set columns [list {} [pwl_walk $times $clock] [pwl_walk $times $sense] [pwl_walk $times $precharge]]
    for {set bit 0} {$bit < 4} {incr bit} {
        set sbl [lrepeat [llength $times] 1.8]
        set sblb [pwl_walk $times [dict get $sblb_points $bit]]
        lappend names v(dout$bit) v(xsram.xcolumns.sbl$bit) v(xsram.xcolumns.sblb$bit) \
            v(xsram.xcolumns.xsense$bit.latch) v(xsram.xcolumns.xsense$bit.latchb)
        lappend columns [pwl_walk $times [dict get $dout_points $bit]] $sbl $sblb $sbl $sblb
    }

    # tail probe, 100 nA a square at 0.6 V on its gate
    set gate [lmap time $times {expr {$time < 18.0 ? 0.3 + 0.6 * $time / 18.0 : 0.9}}]
    lappend names v(tail_gate) tail_current
    lappend columns $gate [lmap level $gate {expr {2.6667e-6 * 10 ** (($level - 0.6) / 0.08)}}]
    for {set row 0} {$row < 16} {incr row} {
        set points {0 0}
        if {[dict exists $rows $row]} {
            foreach edge [dict get $rows $row] {
                lappend points [expr {$edge + 0.5}] 0 [expr {$edge + 0.7}] 1.8 \
                    [expr {$edge + 9.5}] 1.8 [expr {$edge + 9.7}] 0
            }
        }
        lappend names v(xsram.wl$row)
        lappend columns [pwl_walk $times $points]
    }
    lset columns 0 [lmap time $times {expr {$time * 1e-9}}]
    return [list $names $columns]
}

# write a synthetic run as a wrdata file
proc write_run {path run} {
    lassign $run names columns
    set channel [open $path w]
    puts $channel [join $names " "]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        puts $channel [join [lmap column $columns {lindex $column $index}] " "]
    }
    close $channel
}

proc analyze {run} {
    lassign $run names columns
    return [readwrite::analyze [waveform::from_columns $names $columns] [pattern::disturb] 1.8]
}

# run the post script on a folder
proc post {folder args} {
    global root env
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_VDD) 1.8
    set code [catch {exec [info nameofexecutable] [file join $root tcl readwrite_post.tcl] {*}$args 2>@1} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
    array set env $saved
    return [list $code $output]
}

set operations [pattern::disturb]
set row $pattern::disturb_row

# check the background
test background-1 {every cell differs from its neighbours along the row and the column} -body {
    set same 0
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            if {$c < 15 && [pattern::background_bit $r $c] == [pattern::background_bit $r [expr {$c + 1}]]} {
                incr same
            }
            if {$r < 15 && [pattern::background_bit $r $c] == [pattern::background_bit [expr {$r + 1}] $c]} {
                incr same
            }
        }
    }
    set same
} -result 0

test background-2 {each word of a row holds 0 or 15, alternating along the row} -body {
    list [lmap position {0 1 2 3} {pattern::background_word 4 $position}] \
        [lmap position {0 1 2 3} {pattern::background_word 9 $position}]
} -result {{0 15 0 15} {15 0 15 0}}

# check the disturb pattern
test pattern-1 {30 cycles, the writes at cycles 0, 7, 14 and 21} -body {
    list [llength $operations] [lmap operation $operations {
        if {[lindex $operation 1] eq "w"} {lindex $operation 0} else continue
    }]
} -result {30 {0 7 14 21}}

test pattern-2 {each write stores the complement of the background word} -body {
    lmap operation $operations {
        lassign $operation cycle kind address data
        if {$kind ne "w"} continue
        expr {$data == (15 ^ [pattern::background_word $row [expr {$address & 3}]])}
    }
} -result {1 1 1 1}

test pattern-3 {after each write the other three words are read twice in turn} -body {
    set orders {}
    foreach start {0 7 14 21} {
        set written [lindex $operations $start 2]
        set reads [lmap operation [lrange $operations $start+1 $start+6] {lindex $operation 2}]
        lappend orders [expr {[lrange $reads 0 2] eq [lrange $reads 3 5]
            && [lsort -unique $reads] eq [lsort [lmap position {0 1 2 3} {
                if {4 * $row + $position == $written} continue
                expr {4 * $row + $position}
            }]]}]
    }
    list $orders [lrange $operations end-1 end]
} -result {{1 1 1 1} {{28 r 39 15} {29 r 39 15}}}

test pattern-4 {every read expects what the row holds at that moment} -body {
    for {set position 0} {$position < 4} {incr position} {
        set stored([expr {4 * $row + $position}]) [pattern::background_word $row $position]
    }
    set wrong 0
    foreach operation $operations {
        lassign $operation cycle kind address data
        if {$kind eq "w"} {
            set stored($address) $data
        } elseif {$stored($address) != $data} {
            incr wrong
        }
    }
    set wrong
} -result 0

# count right reads and words
test count-1 {a clean run gives all four words and 26 reads} -body {
    set result [analyze [synthetic_run $operations]]
    list [dict get $result words_ok] [dict get $result reads_ok] [dict get $result reads]
} -result {4 26 26}

test count-2 {a second read that differs from the first spoils its word} -body {
    set result [analyze [synthetic_run $operations {4 15}]]
    list [dict get $result words_ok] [dict get $result reads_ok] [lindex [dict get $result messages] 0]
} -result {3 25 {cycle 4: read of address 37 gave f, expected 0}}

test count-3 {a flip while a neighbour is written shows in every later read of the word} -body {
    set result [analyze [synthetic_run $operations {9 0 12 0}]]
    list [dict get $result words_ok] [dict get $result reads_ok]
} -result {3 24}

test count-4 {wrong reads in two words give two words, in either order} -body {
    set first [analyze [synthetic_run $operations {1 15 28 0}]]
    set second [analyze [synthetic_run $operations {28 0 1 15}]]
    set third [analyze [synthetic_run $operations {29 0 2 0}]]
    list [dict get $first words_ok] [dict get $first reads_ok] \
        [dict get $second words_ok] [dict get $second reads_ok] \
        [dict get $third words_ok] [dict get $third reads_ok]
} -result {2 24 2 24 2 24}

test count-5 {the figures of the readwrite measure come out of a disturb run} -body {
    set result [analyze [synthetic_run $operations]]
    list [format %.2f [dict get $result access_ns]] [format %.0f [dict get $result split_mv]] \
        [format %.0f [dict get $result wl_leak_max_mv]]
} -result {2.00 100 0}

# run the post script
test post-1 {the post script prints the disturb figures of a run folder} -body {
    set folder [file join [tcltest::temporaryDirectory] disturb_run]
    file delete -force $folder
    file mkdir $folder
    write_run [file join $folder disturb.dat] [synthetic_run $operations]
    lassign [post $folder disturb] code output
    file delete -force $folder
    list $code [regexp -all -line {^(words_ok = 4|reads_ok = 26|access_ns = 2.000|split_mv = 100.0)$} $output]
} -result {0 4}

test post-2 {a wrong read lowers both counts and drops the access time} -body {
    set folder [file join [tcltest::temporaryDirectory] disturb_run]
    file delete -force $folder
    file mkdir $folder
    write_run [file join $folder disturb.dat] [synthetic_run $operations {16 0}]
    lassign [post $folder disturb] code output
    file delete -force $folder
    list $code [regexp -all -line {^(words_ok = 3|reads_ok = 25)$} $output] [regexp {access_ns =} $output]
} -result {0 2 0}

test post-3 {a run folder without disturb.dat fails} -body {
    lassign [post [file join $cases butterfly_good] disturb] code output
    list $code [string match "*cannot read*disturb.dat*" $output]
} -result {1 1}

test post-4 {a garbled disturb.dat fails} -body {
    lassign [post [file join $cases disturb_garbled] disturb] code output
    list $code [string match "*is not a number*" $output] [string match "*words_ok*" $output]
} -result {1 1 0}

test post-5 {a disturb.dat without the word lines fails} -body {
    lassign [post [file join $cases disturb_no_wordlines] disturb] code output
    list $code [string match "*no vector*" $output]
} -result {1 1}

test post-6 {an unknown pattern name fails} -body {
    lassign [post [file join $cases butterfly_good] march] code output
    list $code [string match "*unknown pattern 'march'*" $output]
} -result {1 1}

cleanupTests
