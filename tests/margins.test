# Butterfly margin tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root tcl margins.tcl]

# Define piecewise-linear inverters in volts. Each curve is {sweep response}.
# A stays high to 0.6 V and falls to 0 V at 1.0 V. B does the same between
# 0.4 V and 0.8 V. W is a write curve that never rises above 0.4 V.
set inverter_a {{0 1.6} {0.6 1.6} {1.0 0} {1.6 0}}
set inverter_b {{0 1.6} {0.4 1.6} {0.8 0} {1.6 0}}
set write_w {{0 0.4} {0.2 0.4} {0.4 0} {1.6 0}}

# Resample a curve at a finer sweep step without changing its shape
proc resample {points step} {
    set result {}
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first x0 y0
        lassign $second x1 y1
        set count [expr {int(round(($x1 - $x0) / $step))}]
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$x0 + $index * ($x1 - $x0) / $count}]
            lappend result [list $x [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]]
        }
    }
    lappend result [lindex $points end]
    return $result
}

proc near {value expected} {
    expr {abs($value - $expected) < 0.5}
}

# check read SNM against known answers
test read-symmetric {equal lobes: the square runs from (0, 1.0) to (0.6, 1.6)} -body {
    near [margins::read_snm $inverter_a $inverter_a] 600.0
} -result 1

test read-unequal-ab {unequal lobes of 640 and 440 mV: the smaller is taken} -body {
    near [margins::read_snm $inverter_a $inverter_b] 440.0
} -result 1

test read-unequal-ba {the same lobes with the curves swapped} -body {
    near [margins::read_snm $inverter_b $inverter_a] 440.0
} -result 1

test read-lobes {both lobes and their sides, lower-right first} -body {
    lmap lobe [margins::lobes $inverter_a $inverter_b] {
        list [lindex $lobe 0] [format %.3f [lindex $lobe 1]]
    }
} -result {{-1 0.440} {1 0.640}}

test read-resampled {a finer sweep of the same lines gives the same margin} -body {
    near [margins::read_snm [resample $inverter_a 0.002] [resample $inverter_b 0.005]] 440.0
} -result 1

test read-falling-sweep {a sweep run from the top is turned round} -body {
    near [margins::read_snm [lreverse $inverter_a] $inverter_b] 440.0
} -result 1

test read-scaled {halving both curves halves the margin} -body {
    set half_a [lmap point $inverter_a {lmap value $point {expr {$value / 2.0}}}]
    set half_b [lmap point $inverter_b {lmap value $point {expr {$value / 2.0}}}]
    near [margins::read_snm $half_a $half_b] 220.0
} -result 1

# check write margin against known answers
test write-single-lobe {the square runs from (0, 0.4) to (0.72, 1.12)} -body {
    near [margins::write_margin $inverter_a $write_w] 720.0
} -result 1

test write-swapped {the mirrored write butterfly has the same lobe} -body {
    near [margins::write_margin $write_w $inverter_a] 720.0
} -result 1

test write-resampled {a finer sweep of the same lines gives the same margin} -body {
    near [margins::write_margin [resample $inverter_a 0.004] [resample $write_w 0.002]] 720.0
} -result 1

# reject curves that do not form the expected lobes
test read-monostable {a read butterfly with one lobe fails} -body {
    margins::read_snm $inverter_a $write_w
} -returnCodes error -match glob -result {the read butterfly has 1 lobe(s)*not bistable*}

test write-bistable {a write butterfly with two lobes fails} -body {
    margins::write_margin $inverter_a $inverter_b
} -returnCodes error -match glob -result {the write butterfly has 2 lobes*keeps its state}

test curves-apart {curves whose diagonals never meet fail} -body {
    margins::read_snm {{0 0.3} {0.1 0.2}} {{1.0 0.2} {1.1 0.1}}
} -returnCodes error -match glob -result {*do not overlap*}

test curve-rising {a curve that rises with its sweep fails} -body {
    margins::read_snm {{0 0} {0.8 1.6} {1.6 1.6}} $inverter_b
} -returnCodes error -match glob -result {curve A rises as fast as its sweep*not an inverter*}

# reject bad curves
test curve-empty {an empty curve fails} -body {
    margins::read_snm {} $inverter_b
} -returnCodes error -result {curve A is empty}

test curve-one-point {a single point fails} -body {
    margins::write_margin $inverter_a {{0 1.6}}
} -returnCodes error -result {curve B has only one point}

test curve-non-numeric {a non-numeric value fails} -body {
    margins::read_snm {{0 1.6} {0.6 high} {1.0 0} {1.6 0}} $inverter_b
} -returnCodes error -result {curve A has a non-numeric value: high}

test curve-not-pair {a point with three values fails} -body {
    margins::read_snm $inverter_a {{0 1.6 0} {0.4 1.6} {0.8 0}}
} -returnCodes error -match glob -result {curve B has a point that is not an x y pair*}

test curve-non-monotonic {a sweep that turns back fails} -body {
    margins::read_snm {{0 1.6} {0.6 1.6} {0.5 0.8} {1.6 0}} $inverter_b
} -returnCodes error -result {curve A has a sweep axis that is not monotonic at x = 0.5}

test curve-repeated {a sweep that repeats a value fails} -body {
    margins::write_margin $inverter_a {{0 0.4} {0.2 0.4} {0.2 0} {1.6 0}}
} -returnCodes error -result {curve B has a sweep axis that is not monotonic at x = 0.2}

# read curve files
test file-read {a wrdata file gives its named columns} -body {
    margins::read_curve [file join $cases butterfly_good butterfly_read_qb.dat] v(qb) v(q)
} -result {{0.0000000e+00 1.6000000e+00} {6.0000000e-01 1.6000000e+00} {1.0000000e+00 0.0000000e+00} {1.6000000e+00 0.0000000e+00}}

test file-missing {a missing file fails} -body {
    margins::read_curve [file join $cases butterfly_absent.dat] v(qb) v(q)
} -returnCodes error -match glob -result {curve file */butterfly_absent.dat does not exist}

test file-empty {an empty file fails} -body {
    margins::read_curve [file join $cases butterfly_empty.dat] v(qb) v(q)
} -returnCodes error -match glob -result {curve file */butterfly_empty.dat is empty}

test file-header-only {a header with no points fails} -body {
    margins::read_curve [file join $cases butterfly_header_only.dat] v(qb) v(q)
} -returnCodes error -match glob -result {curve file */butterfly_header_only.dat holds a header but no points}

test file-non-numeric {a non-numeric value in a file fails} -body {
    margins::read_curve [file join $cases butterfly_nonnumeric.dat] v(qb) v(q)
} -returnCodes error -match glob -result {curve file */butterfly_nonnumeric.dat line 3 has a non-numeric value: 1.2345678x+00}

test file-no-column {a file without the asked column fails} -body {
    margins::read_curve [file join $cases butterfly_no_column.dat] v(qb) v(q)
} -returnCodes error -match glob -result {curve file */butterfly_no_column.dat has no column v(q) *}

test file-unsorted {a file whose sweep turns back fails in the margin code} -body {
    set points [margins::read_curve [file join $cases butterfly_unsorted.dat] v(qb) v(q)]
    margins::read_snm $points $inverter_b
} -returnCodes error -result {curve A has a sweep axis that is not monotonic at x = 1.0000000e+00}

# run the post script on prepared run folders
proc post {folder} {
    global root env
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $root tcl butterfly_post.tcl] 2>@1} output]
    unset env(SIGNOFF_DIR)
    array set env $saved
    return [list $code $output]
}

test post-good {the post script prints exactly both figures} -body {
    post [file join $cases butterfly_good]
} -result {0 {read_snm_mv = 440.00
write_margin_mv = 720.00}}

test post-missing-file {a run folder without a curve fails} -body {
    lassign [post [file join $cases butterfly_missing]] code output
    list $code [string match {*butterfly_write_q.dat does not exist*} $output]
} -result {1 1}

test post-no-folder {a missing run folder fails} -body {
    lassign [post [file join $cases butterfly_absent]] code output
    list $code [string match {*run folder * does not exist*} $output]
} -result {1 1}

cleanupTests
