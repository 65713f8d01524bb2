# Tests of the self-test wrapper's reset test

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts bist_reset.tcl]
set work [file join $root build tests bist_reset]

# run the reset test and return its exit code and output
proc bist_reset {rtl} {
    puts "bist_reset --rtl $rtl"
    set code [catch {exec tclsh $::script --rtl $rtl --work $::work 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
    } else {
        set status 0
    }
    return [list $status $output]
}

# a copy of the RTL with one line of the wrapper changed
proc edited_rtl {name old new} {
    set copy [file join $::work $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root rtl march_c.sv] $copy
    set channel [open [file join $::root rtl sram64x4_bist.sv] r]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "edited_rtl: '$old' is not in the wrapper"
    }
    set channel [open [file join $copy sram64x4_bist.sv] w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $copy
}

test clean {the wrapper has no unknown output after reset} -body {
    lassign [bist_reset [file join $root rtl]] status output
    list $status [regexp -line {^unknown_outputs = 0$} $output] \
        [regexp -all -line {^  check .*: 0 unknown bits$} $output]
} -result {0 1 8}

test planted-x {an address register left out of reset is counted} -body {
    set rtl [edited_rtl bist_planted_x "test_addr <= 6'd0;\n" "\n"]
    lassign [bist_reset $rtl] status output
    list $status [regexp -line {^unknown_outputs = 12$} $output] \
        [regexp -all -line {^  check test mode, reset, .*: 6 unknown bits sram_addr$} $output]
} -result {0 1 2}

test planted-z {a mux left open in functional mode is counted} -body {
    set rtl [edited_rtl bist_planted_z "test_mode ? test_din  : din" "test_mode ? test_din : 4'bzzzz"]
    lassign [bist_reset $rtl] status output
    list $status [regexp -line {^unknown_outputs = 16$} $output]
} -result {0 1}

test broken-rtl {RTL that Icarus cannot compile fails} -body {
    set rtl [edited_rtl bist_broken "endmodule" "endmodul"]
    lassign [bist_reset $rtl] status output
    list $status [string match "*iverilog failed*" $output] [regexp {unknown_outputs = } $output]
} -result {1 1 0}

test missing-rtl {a missing RTL folder fails} -body {
    lassign [bist_reset [file join $root no_rtl]] status output
    list $status [string match "*no_rtl is not a folder*" $output]
} -result {1 1}

test no-work {no work folder and no SIGNOFF_DIR fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [catch {exec tclsh $script --rtl rtl 2>@1} output]
    array set env $saved
    list $code [string match "*no --work folder given*" $output]
} -result {1 1}

cleanupTests
