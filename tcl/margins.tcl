# Butterfly noise margins
#
# Read SNM and write margin follow E. Baravelli, L. De Marchi, N. Speciale,
# "VDD scalability of FinFET SRAMs: Robustness of different design options
# against LER-induced variations", Section 2. The read SNM is the side of the
# smaller of the two squares inscribed in the lobes of the read butterfly. The
# write margin is the side of the largest square inside the single lobe that
# the write butterfly keeps once the cell flips.
#
# A curve is a list of {sweep response} points, in volts. Curve A sweeps qb and
# gives q, curve B sweeps q and gives qb. Both are drawn in one plane with qb on
# the horizontal axis, so curve B is mirrored about the diagonal.

package require Tcl 8.6
package provide margins 1.0

namespace eval margins {
    namespace export read_curve read_snm write_margin

    # treat a lobe below this share of the largest as a sliver at the curve ends
    variable sliver_share 0.05
}

# Load two columns of a wrdata file written with wr_vecnames
proc margins::read_curve {path xname yname} {
    if {![file exists $path]} {
        error "curve file $path does not exist"
    }
    if {[catch {open $path r} handle]} {
        error "curve file $path cannot be read: $handle"
    }
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "curve file $path is empty"
    }

    # find the named columns in the header
    set header [lindex $lines 0]
    if {[catch {llength $header}] || [string is double -strict [lindex $header 0]]} {
        error "curve file $path has no header line of vector names"
    }
    set names [string tolower $header]
    set xcolumn [lsearch -exact $names [string tolower $xname]]
    set ycolumn [lsearch -exact $names [string tolower $yname]]
    foreach {column name} [list $xcolumn $xname $ycolumn $yname] {
        if {$column < 0} {
            error "curve file $path has no column $name (columns: $header)"
        }
    }

    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $header]} {
            error "curve file $path line $number has not [llength $header] columns: $line"
        }
        set x [lindex $line $xcolumn]
        set y [lindex $line $ycolumn]
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                error "curve file $path line $number has a non-numeric value: $value"
            }
        }
        lappend points [list $x $y]
    }
    if {[llength $points] == 0} {
        error "curve file $path holds a header but no points"
    }
    return $points
}

# Check a curve and return it with its sweep rising
proc margins::checked {name points} {
    if {[catch {llength $points} count]} {
        error "curve $name is not a list of points"
    }
    if {$count == 0} {
        error "curve $name is empty"
    }
    if {$count < 2} {
        error "curve $name has only one point"
    }
    foreach point $points {
        if {[catch {llength $point} size] || $size != 2} {
            error "curve $name has a point that is not an x y pair: $point"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "curve $name has a non-numeric value: $value"
            }
        }
    }

    # accept a falling sweep by turning it round
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$last < $first} {
        set points [lreverse $points]
    }
    set previous {}
    foreach point $points {
        set x [lindex $point 0]
        if {$previous ne "" && $x <= $previous} {
            error "curve $name has a sweep axis that is not monotonic at x = $x"
        }
        set previous $x
    }
    return $points
}

# Map a curve onto its offsets y - x in the butterfly plane, with the horizontal position at each
proc margins::diagonal {name points mirrored} {
    set offsets {}
    set positions {}
    foreach point $points {
        lassign $point sweep response
        if {$mirrored} {
            lappend offsets [expr {$sweep - $response}]
            lappend positions $response
        } else {
            lappend offsets [expr {$response - $sweep}]
            lappend positions $sweep
        }
    }

    # An inverter's response falls, so the offset moves one way only.
    # Anything else would cut a 45 degree line twice.
    set direction [expr {$mirrored ? 1 : -1}]
    for {set index 1} {$index < [llength $offsets]} {incr index} {
        set step [expr {[lindex $offsets $index] - [lindex $offsets $index-1]}]
        if {$step * $direction <= 0} {
            set at [lindex $points $index 0]
            error "curve $name rises as fast as its sweep near x = $at, so it is not an inverter transfer curve"
        }
    }

    # keep offsets rising for the search
    if {$direction < 0} {
        set offsets [lreverse $offsets]
        set positions [lreverse $positions]
    }
    return [list $offsets $positions]
}

# Find where a curve meets the line y = x + offset
proc margins::position_at {curve offset} {
    lassign $curve offsets positions
    set low 0
    set high [expr {[llength $offsets] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $offsets $middle] <= $offset} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set d0 [lindex $offsets $low]
    set d1 [lindex $offsets $high]
    set p0 [lindex $positions $low]
    set p1 [lindex $positions $high]
    set share [expr {($offset - $d0) / ($d1 - $d0)}]
    return [expr {$p0 + $share * ($p1 - $p0)}]
}

# Split a butterfly into lobes, as {sign side} pairs in order along the diagonal
#
# Along each line y = x + c the square whose corners sit on the two curves has
# the side xA - xB. Both curves are piecewise linear, so the side is too, and
# its largest value in a lobe lies at a vertex of one of the curves.
proc margins::lobes {curve_a curve_b} {
    set a [diagonal A [checked A $curve_a] 0]
    set b [diagonal B [checked B $curve_b] 1]

    set low [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set high [expr {min([lindex $a 0 end], [lindex $b 0 end])}]
    if {$low >= $high} {
        error "curves A and B do not overlap, so they form no butterfly"
    }
    set offsets {}
    foreach offset [concat [lindex $a 0] [lindex $b 0]] {
        if {$offset >= $low && $offset <= $high} {
            lappend offsets $offset
        }
    }

    # split the sides into runs of one sign
    set lobes {}
    set sign 0
    set peak 0.0
    foreach offset [lsort -real -unique $offsets] {
        set side [expr {[position_at $a $offset] - [position_at $b $offset]}]
        set here [expr {$side > 0 ? 1 : ($side < 0 ? -1 : 0)}]
        if {$here == 0} {
            continue
        }
        if {$here != $sign} {
            if {$sign != 0} {
                lappend lobes [list $sign $peak]
            }
            set sign $here
            set peak 0.0
        }
        set peak [expr {max($peak, abs($side))}]
    }
    if {$sign != 0} {
        lappend lobes [list $sign $peak]
    }
    if {[llength $lobes] == 0} {
        error "curves A and B lie on each other and form no lobe"
    }

    # drop the slivers beyond the stable points
    variable sliver_share
    set largest 0.0
    foreach lobe $lobes {
        set largest [expr {max($largest, [lindex $lobe 1])}]
    }
    set kept {}
    foreach lobe $lobes {
        if {[lindex $lobe 1] >= $sliver_share * $largest} {
            lappend kept $lobe
        }
    }
    return $kept
}

# Return the read SNM in mV from the two read curves
proc margins::read_snm {curve_a curve_b} {
    set lobes [lobes $curve_a $curve_b]
    set signs [lsort -integer [lmap lobe $lobes {lindex $lobe 0}]]
    if {$signs ne {-1 1}} {
        error "the read butterfly has [llength $lobes] lobe(s), not one on each side of the diagonal, so the cell is not bistable in read"
    }
    set side [expr {min([lindex $lobes 0 1], [lindex $lobes 1 1])}]
    return [expr {1000.0 * $side}]
}

# Return the write margin in mV from the two write curves
proc margins::write_margin {curve_a curve_b} {
    set lobes [lobes $curve_a $curve_b]
    if {[llength $lobes] != 1} {
        error "the write butterfly has [llength $lobes] lobes, not one, so the cell keeps its state"
    }
    return [expr {1000.0 * [lindex $lobes 0 1]}]
}
