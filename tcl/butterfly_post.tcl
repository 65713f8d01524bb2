# Butterfly margins of one run

source [file join [file dirname [file normalize [info script]]] margins.tcl]

proc fail {message} {
    puts stderr "butterfly_post: $message"
    exit 1
}

# find the run folder
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set, so there is no run folder to read"
}
set folder $env(SIGNOFF_DIR)
if {![file isdirectory $folder]} {
    fail "run folder $folder does not exist"
}

# load the four curves
set curves {}
foreach {mode swept other} {read qb q read q qb write qb q write q qb} {
    set path [file join $folder butterfly_${mode}_${swept}.dat]
    if {[catch {margins::read_curve $path v($swept) v($other)} points]} {
        fail $points
    }
    dict set curves $mode $swept $points
}

# compute both margins
set figures {}
foreach {name command mode} {read_snm_mv read_snm read write_margin_mv write_margin write} {
    if {[catch {margins::$command [dict get $curves $mode qb] [dict get $curves $mode q]} value]} {
        fail "$mode curves: $value"
    }
    lappend figures $name $value
}

foreach {name value} $figures {
    puts [format "%s = %.2f" $name $value]
}
