# Tests of the read and write measures

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl readwrite.tcl]

# evaluate a piecewise-linear waveform at each time, times in ns
proc pwl_column {times points} {
    set column {}
    foreach time $times {
        set value [lindex $points 1]
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
            if {$time > $t1} {
                set value $v1
            }
        }
        lappend column $value
    }
    return $column
}

# build a run of one write and two reads
# Cycle 1 reads address 0 (data 5), cycle 2 reads address 4 (data 10).
# Edges sit at 20, 40 and 60 ns. Arguments give the access of each read, the
# split of each read, and the height of a bump on word line 5 in cycle 1.
# The tail probe reaches 100 nA a square at 0.6 V on its gate, so sae crosses
# that level 1.4667 ns after the edge, and the latch nodes then hold half of
# the read's split, the sense inputs the whole of it.
# pch_b rises 0.5 ns after each edge and starts to fall a delay after the
# selected word line starts to fall. The word line crosses 0.18 V 0.18 ns
# into its fall and pch_b crosses 1.44 V 0.04 ns into its own, so the margin
# is the delay less 0.14 ns. Delays on the 0.05 ns grid keep both exact.
proc synthetic_run {access1 access2 split1 split2 bump {dout_override {}} {delays {0.65 0.65 0.65}} {omit {}} {tail_scale 1.0}} {
    set vdd 1.8
    set times {}
    for {set step 0} {$step <= 1600} {incr step} {
        lappend times [expr {$step * 0.05}]
    }
    set clock [pwl_column $times {0 0 19.9 0 20.1 1.8 29.9 1.8 30.1 0 39.9 0 40.1 1.8 49.9 1.8 50.1 0 59.9 0 60.1 1.8 69.9 1.8 70.1 0 80 0}]
    set sense [pwl_column $times {0 0 41.4 0 41.6 1.8 49.9 1.8 50.1 0 61.4 0 61.6 1.8 69.9 1.8 70.1 0 80 0}]
    set names [list time v(clk) v(xsram.sae)]
    set columns [list $times $clock $sense]
    set data1 5
    set data2 10
    for {set bit 0} {$bit < 4} {incr bit} {
        set level1 [expr {(($data1 >> $bit) & 1) * 1.8}]
        set level2 [expr {(($data2 >> $bit) & 1) * 1.8}]
        set rise1 [expr {40 + $access1}]
        set rise2 [expr {60 + $access2}]
        set points [list 0 0 [expr {$rise1 - 0.1}] 0 [expr {$rise1 + 0.1}] $level1 \
            [expr {$rise2 - 0.1}] $level1 [expr {$rise2 + 0.1}] $level2 80 $level2]
        if {[dict exists $dout_override $bit]} {
            set points [dict get $dout_override $bit]
        }
        lappend names v(dout$bit)
        lappend columns [pwl_column $times $points]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set sign1 [expr {(($data1 >> $bit) & 1) ? 1 : -1}]
        set sign2 [expr {(($data2 >> $bit) & 1) ? 1 : -1}]
        set sbl [pwl_column $times [list 0 1.8 80 1.8]]
        set sblb_high1 [expr {1.8 - $sign1 * $split1}]
        set sblb_high2 [expr {1.8 - $sign2 * $split2}]
        set sblb [pwl_column $times [list 0 1.8 41 1.8 41.5 $sblb_high1 49 $sblb_high1 50 1.8 61 1.8 61.5 $sblb_high2 69 $sblb_high2 70 1.8 80 1.8]]
        lappend names v(xsram.xcolumns.sbl$bit) v(xsram.xcolumns.sblb$bit)
        lappend columns $sbl $sblb
        if {"latch" ni $omit} {
            set full1 [expr {1.8 - $sign1 * $split1}]
            set full2 [expr {1.8 - $sign2 * $split2}]
            set latchb [pwl_column $times [list 0 1.8 41 1.8 [expr {41 + 0.93334}] $full1 49 $full1 50 1.8 \
                61 1.8 [expr {61 + 0.93334}] $full2 69 $full2 70 1.8 80 1.8]]
            lappend names v(xsram.xcolumns.xsense$bit.latch) v(xsram.xcolumns.xsense$bit.latchb)
            lappend columns $sbl $latchb
        }
    }
    set gate {}
    set current {}
    foreach time $times {
        set level [expr {$time < 18.0 ? 0.3 + 0.6 * $time / 18.0 : 0.9}]
        lappend gate $level
        lappend current [expr {$tail_scale * 2.6667e-6 * 10 ** (($level - 0.6) / 0.08)}]
    }
    lappend names v(tail_gate) tail_current
    lappend columns $gate $current
    set precharge_points {0 0}
    foreach edge {20 40 60} fall {30 50 70} delay $delays {
        set start [expr {$fall + $delay}]
        lappend precharge_points [expr {$edge + 0.4}] 0 [expr {$edge + 0.6}] 1.8 $start 1.8 [expr {$start + 0.2}] 0
    }
    lappend precharge_points 80 0
    lappend names v(xsram.pch_b)
    lappend columns [pwl_column $times $precharge_points]
    for {set row 0} {$row < 16} {incr row} {
        switch $row {
            0 { set points {0 0 21 0 21.2 1.8 30 1.8 30.2 0 41 0 41.2 1.8 50 1.8 50.2 0 80 0} }
            1 { set points {0 0 61 0 61.2 1.8 70 1.8 70.2 0 80 0} }
            5 { set points [list 0 0 44 0 45 $bump 46 0 80 0] }
            default { set points {0 0 80 0} }
        }
        lappend names v(xsram.wl$row)
        lappend columns [pwl_column $times $points]
    }
    set times_s {}
    foreach time $times {
        lappend times_s [expr {$time * 1e-9}]
    }
    lset columns 0 $times_s
    return [waveform::from_columns $names $columns]
}

set operations {{0 w 0 5} {1 r 0 5} {2 r 4 10}}

test access-1 {access is the slowest of the changing bits, clock to data} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0] $operations 1.8]
    format %.2f [dict get $result access_ns]
} -result 3.00

test access-2 {the slower read is picked in either order} -body {
    set result [readwrite::analyze [synthetic_run 3.0 2.0 0.12 0.08 0.0] $operations 1.8]
    format %.2f [dict get $result access_ns]
} -result 3.00

test split-1 {split is the least signed latch-node difference where the tail starts to conduct} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0] $operations 1.8]
    format %.1f [dict get $result split_mv]
} -result 40.0

test split-2 {the smaller split is picked in either order} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.08 0.12 0.0] $operations 1.8]
    format %.1f [dict get $result split_mv]
} -result 40.0

test split-3 {a split of the wrong sign reads negative} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 -0.05 0.08 0.0] $operations 1.8]
    format %.1f [dict get $result split_mv]
} -result -25.0

test split-4 {the sense inputs' split at half the supply on sae is kept apart} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0] $operations 1.8]
    format %.1f [dict get $result sae_split_mv]
} -result 80.0

test split-5 {run without latch nodes fails} -body {
    readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0 {} {0.65 0.65 0.65} latch] $operations 1.8
} -returnCodes error -match glob -result {*no vector*latch*}

test tail-1 {the level of sae is the probe's gate at 100 nA a square} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0] $operations 1.8]
    format %.3f [dict get $result tail_on_v]
} -result 0.600

test tail-2 {a probe twice as strong puts the level lower} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0 {} {0.65 0.65 0.65} {} 2.0] $operations 1.8]
    format %.3f [dict get $result tail_on_v]
} -result 0.576

test tail-3 {a probe that never reaches the current fails} -body {
    readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0 {} {0.65 0.65 0.65} {} 1e-6] $operations 1.8
} -returnCodes error -match glob -result {*tail probe never reached*}

test tail-4 {the probe has the tail's size and its current is 100 nA a square of it} -body {
    set channel [open [file join $root xschem sram_sense_amp.sch] r]
    set schematic [read $channel]
    close $channel
    set channel [open [file join $root benches tail_on.spice] r]
    set probe [read $channel]
    close $channel
    regexp {name=M7 L=(\S+) W=(\S+) } $schematic -> tail_length tail_width
    regexp {Xtail_probe .* L=(\S+) W=(\S+) } $probe -> probe_length probe_width
    list [expr {$probe_length == $tail_length && $probe_width == $tail_width}] \
        [format %.4g [expr {100e-9 * $tail_width / $tail_length}]] [format %.4g $readwrite::tail_on_amps]
} -result {1 2.667e-06 2.667e-06}

test decision-1 {the evaluation starts the least time after the selected word line rises} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0] $operations 1.8]
    format %.3f [dict get $result decision_after_wordline_ns]
} -result 0.367

test words-1 {both reads good give two words} -body {
    dict get [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0] $operations 1.8] words_ok
} -result 2

test words-2 {a stuck output bit spoils the read that needs it to move} -body {
    set stuck [dict create 1 {0 0 80 0}]
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0 $stuck] $operations 1.8]
    list [dict get $result words_ok] [dict get $result access_failures] [dict exists $result access_ns]
} -result {1 1 0}

test leak-1 {an unselected word line bump is the leak figure} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.25] $operations 1.8]
    format %.0f [dict get $result wl_leak_max_mv]
} -result 250

test leak-2 {the selected word line is not a leak} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0] $operations 1.8]
    format %.0f [dict get $result wl_leak_max_mv]
} -result 0

test precharge-1 {the precharge margin is the least time from word line down to pch_b falling below 80%} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0 {} {0.65 0.45 0.55}] $operations 1.8]
    format %.3f [dict get $result precharge_margin_ns]
} -result 0.310

test precharge-2 {the smaller margin is picked in either order} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0 {} {0.45 0.65 0.55}] $operations 1.8]
    format %.3f [dict get $result precharge_margin_ns]
} -result 0.310

test precharge-3 {pch_b falling before the word line is down reads negative} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0 {} {0.65 0.10 0.55}] $operations 1.8]
    format %.3f [dict get $result precharge_margin_ns]
} -result -0.040

test precharge-4 {a pch_b that never falls leaves no margin and says so} -body {
    set result [readwrite::analyze [synthetic_run 2.0 3.0 0.12 0.08 0.0 {} {0.65 20 0.55}] $operations 1.8]
    list [dict exists $result precharge_margin_ns] [dict get $result precharge_failures]
} -result {0 1}

test load-1 {a missing table fails} -body {
    waveform::load [file join $root tests cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test load-2 {a garbled table fails} -body {
    waveform::load [file join $root tests cases readwrite_garbled.dat]
} -returnCodes error -match glob -result {*is not a number*}

test load-3 {a short row fails} -body {
    waveform::load [file join $root tests cases readwrite_short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test load-4 {a missing vector fails} -body {
    set table [waveform::load [file join $root tests cases readwrite_two_columns.dat]]
    readwrite::analyze $table $operations 1.8
} -returnCodes error -match glob -result {*no vector*}

test pattern-1 {the word list gives one word a row with its checkerboard data} -body {
    set words [pattern::read_words [file join $root benches pattern.txt]]
    set operations [pattern::checkerboard $words]
    list [llength $operations] [lindex $operations 0] [lindex $operations 17] [lindex $operations 32] [lindex $operations 63]
} -result {64 {0 w 0 5} {17 r 4 10} {32 w 63 5} {63 r 0 10}}

test pattern-2 {a word list with a repeated row fails} -body {
    pattern::read_words [file join $root tests cases pattern_repeated_row.txt]
} -returnCodes error -match glob -result {*row*}

test pattern-3 {a word list with a bad address fails} -body {
    pattern::read_words [file join $root tests cases pattern_bad_address.txt]
} -returnCodes error -match glob -result {*not an address*}

cleanupTests
