# Waveform tables from ngspice wrdata

namespace eval waveform {}

# load a wrdata table
# The file must come from wrdata with wr_singlescale and wr_vecnames set: one
# header line of names, then one row of numbers a time point.
proc waveform::load {path} {
    if {![file readable $path]} {
        error "waveform: cannot read '$path'"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "waveform: '$path' has no header of vector names"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set line_number 1
    while {[gets $channel line] >= 0} {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            close $channel
            error "waveform: '$path' line $line_number has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "waveform: '$path' line $line_number: '$field' is not a number"
            }
        }
        set index 0
        foreach field $fields {
            lset columns $index end+1 $field
            incr index
        }
    }
    close $channel
    return [from_columns $names $columns]
}

# build a table from named columns
proc waveform::from_columns {names columns} {
    set time [lindex $columns 0]
    if {[llength $time] < 2} {
        error "waveform: fewer than two time points"
    }
    set last -Inf
    foreach value $time {
        if {$value <= $last} {
            error "waveform: time does not increase at $value"
        }
        set last $value
    }
    set table [dict create time $time]
    foreach name [lrange $names 1 end] column [lrange $columns 1 end] {
        dict set table [string tolower $name] $column
    }
    return $table
}

# fetch a column
proc waveform::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "waveform: no vector '$name' in the table"
    }
    return [dict get $table $key]
}

# first index at or after a time
proc waveform::index_at {time_list time} {
    set low 0
    set high [llength $time_list]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time_list $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# value at a time, interpolated
proc waveform::value_at {table name time} {
    set time_list [dict get $table time]
    set values [column $table $name]
    if {$time < [lindex $time_list 0] || $time > [lindex $time_list end]} {
        error "waveform: time $time lies outside the run"
    }
    set index [index_at $time_list $time]
    if {$index == 0} {
        return [lindex $values 0]
    }
    set t0 [lindex $time_list [expr {$index - 1}]]
    set t1 [lindex $time_list $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# first crossing of a level in a window
# Returns the interpolated time, or an empty string when there is none.
proc waveform::crossing {table name level direction start stop} {
    if {$direction ni {rise fall}} {
        error "waveform: direction must be rise or fall, not '$direction'"
    }
    set time_list [dict get $table time]
    set values [column $table $name]
    set index [index_at $time_list $start]
    if {$index == 0} {
        set index 1
    }
    set count [llength $time_list]
    for {} {$index < $count} {incr index} {
        set t1 [lindex $time_list $index]
        set t0 [lindex $time_list [expr {$index - 1}]]
        if {$t0 > $stop} {
            break
        }
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$time < $start || $time > $stop} {
                continue
            }
            return $time
        }
    }
    return ""
}

# highest value in a window
proc waveform::maximum {table name start stop} {
    set time_list [dict get $table time]
    set values [column $table $name]
    set highest [value_at $table $name $start]
    set index [index_at $time_list $start]
    set count [llength $time_list]
    for {} {$index < $count && [lindex $time_list $index] <= $stop} {incr index} {
        set value [lindex $values $index]
        if {$value > $highest} {
            set highest $value
        }
    }
    return $highest
}
