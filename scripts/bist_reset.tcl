# Reset test of the self-test wrapper

set root [file dirname [file dirname [file normalize [info script]]]]

set usage "usage: tclsh scripts/bist_reset.tcl --rtl DIR \[--work DIR\]
The work folder is --work, or SIGNOFF_DIR when signoff runs the test."

proc fail {message} {
    puts stderr "bist_reset: error: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# read the command line
if {[llength $argv] % 2 != 0} {
    fail "arguments must come in pairs\n$usage"
}
set options [dict create]
foreach {name value} $argv {
    if {$name ni {--rtl --work}} {
        fail "unknown argument '$name'\n$usage"
    }
    if {$value eq ""} {
        fail "$name needs a value\n$usage"
    }
    dict set options $name $value
}
if {![dict exists $options --rtl]} {
    fail "--rtl is missing\n$usage"
}
if {![dict exists $options --work]} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "no --work folder given and SIGNOFF_DIR is not set\n$usage"
    }
    dict set options --work $env(SIGNOFF_DIR)
}
set rtl [dict get $options --rtl]
set work [file normalize [dict get $options --work]]
if {![file isdirectory $rtl]} {
    fail "--rtl $rtl is not a folder"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# compile the controller and the muxes alone
set sources [list [file join $root tb bist_reset_tb.sv]]
foreach name {march_c.sv sram64x4_bist.sv} {
    set path [file join $rtl $name]
    if {![file isfile $path]} {
        fail "no $path"
    }
    lappend sources $path
}
file mkdir $work
set image [file join $work bist_reset.vvp]
set log [file join $work bist_reset.compile.log]
puts "bist_reset: compiling [join $sources { }]"
if {[catch {exec iverilog -g2012 -Wall -s bist_reset_tb -o $image {*}$sources > $log 2>@1} message]} {
    puts [read_text $log]
    fail "iverilog failed: $message"
}

# run reset in each mode from power-up
set total 0
foreach mode {test functional} {
    set log [file join $work bist_reset_$mode.log]
    puts "bist_reset: $mode mode"
    if {[catch {exec vvp -n $image +mode=$mode > $log 2>@1} message]} {
        puts [read_text $log]
        fail "vvp failed in $mode mode: $message"
    }
    set text [read_text $log]
    set checks [regexp -all -line {^check .*: [0-9]+ unknown bits.*$} $text]
    if {$checks != 4} {
        puts $text
        fail "$mode mode printed $checks checks, not 4"
    }
    foreach line [regexp -all -inline -line {^check .*$} $text] {
        puts "  $line"
    }
    if {![regexp -line {^unknown_outputs = ([0-9]+)$} $text -> count]} {
        puts $text
        fail "$mode mode printed no unknown_outputs line"
    }
    if {![regexp -line {^bist_reset_tb finished$} $text]} {
        fail "$mode mode did not reach its end, see $log"
    }
    incr total $count
}

puts "unknown_outputs = $total"
