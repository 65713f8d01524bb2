# Tests of the March C- self-test bench

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts bist_bench.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests bist_bench]

# run the bench on a stand-in macro and return its exit code and output
proc bist_bench {args} {
    set defaults [dict create \
        --rtl [file join $::root rtl] \
        --model [file join $::cases bist_stand_in_macro.sv] \
        --params [file join $::cases bist_stand_in_params.txt] \
        --cases [file join $::cases bist_faults.txt] \
        --work $::work]
    set arguments [dict merge $defaults $args]
    puts "bist_bench [dict get $arguments --model] [dict get $arguments --cases]"
    set code [catch {exec tclsh $::script {*}$arguments 2>@1} output options]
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

# the figures that the bench printed, as name value pairs
proc figures {output} {
    set result {}
    foreach name {faults_run faults_detected faults_missed failures} {
        if {[regexp -line "^$name = (\\d+)\$" $output -> value]} {
            lappend result $name $value
        }
    }
    return $result
}

# a copy of the RTL with the planted element-order fault applied
proc patched_rtl {} {
    set copy [file join $::work bist_patched]
    file delete -force $copy
    file mkdir [file join $copy rtl]
    foreach path [glob [file join $::root rtl *.sv]] {
        file copy $path [file join $copy rtl]
    }
    exec patch -s -p1 -d $copy < [file join $::root tests faults march_element_order.patch]
    return [file join $copy rtl]
}

test clean {the ideal macro passes and only the listed escape is missed} -body {
    lassign [bist_bench] status output
    list $status [figures $output] [regexp -line {^bist_bench: missed: no_cell_reads_last$} $output]
} -result {0 {faults_run 31 faults_detected 30 faults_missed 1 failures 0} 1}

# copy the ideal stand-in with bit 0 of every write stuck at 0
proc stuck_macro {} {
    set channel [open [file join $::cases bist_stand_in_macro.sv] r]
    set text [read $channel]
    close $channel
    if {![regsub {cells\[addr\] <= din;} $text {cells[addr] <= din \& 4'b1110;} text]} {
        error "the ideal stand-in has no write of din to change"
    }
    file mkdir $::work
    set path [file join $::work stand_in_stuck.sv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test stuck-macro {a macro with a stuck bit fails the clean run and its reads} -body {
    lassign [bist_bench --model [stuck_macro]] status output
    list $status [dict get [figures $output] failures] \
        [regexp {model run: bist_done 1, bist_fail 1, 640 operations, 128 differ} $output]
} -result {0 129 1}

test element-order {a March element run upwards is caught by the trace and the coupling faults} -body {
    lassign [bist_bench --rtl [patched_rtl]] status output
    list $status [figures $output] \
        [regexp -line {^bist_bench: FAIL idempotent_rise_0_above missed$} $output] \
        [regexp -line {^bist_bench: FAIL idempotent_rise_1_below missed$} $output]
} -result {0 {faults_run 31 faults_detected 28 faults_missed 3 failures 258} 1 1}

test missing-cases {a missing case file fails} -body {
    lassign [bist_bench --cases [file join $cases bist_faults_nothing.txt]] status output
    list $status [string match "*--cases*bist_faults_nothing.txt does not exist*" $output] \
        [regexp {failures = } $output]
} -result {1 1 0}

test missing-model {a missing model fails} -body {
    lassign [bist_bench --model [file join $cases no_model.sv]] status output
    list $status [string match "*--model*no_model.sv does not exist*" $output]
} -result {1 1}

foreach {name message} {
    empty            {lists no cases}
    repeated_name    {:3: case 'stuck_low' is listed twice}
    unknown_kind     {:2: unknown fault kind 'bridge'}
    bad_address      {:2: address=64 is not an address from 0 to 63}
    missing_setting  {:2: a stuck_at fault needs bit=}
    unknown_setting  {:2: a stuck_at fault takes no setting 'column'}
    not_pair         {:2: 'bit' is not a SETTING=VALUE pair}
    no_reason        {:2: 'escapes' needs a reason of three words or more}
    no_fault_free    {has no fault-free case}
    same_cell        {:2: aggressor and victim must be different addresses}
} {
    test garbled-$name "a case file with $name fails" -body {
        lassign [bist_bench --cases [file join $cases bist_faults_$name.txt]] status output
        list $status [expr {[string first $message $output] >= 0}] [regexp {failures = } $output]
    } -result {1 1 0}
}

test broken-rtl {RTL that Icarus cannot compile fails the bench} -body {
    set copy [file join $::work bist_broken]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root rtl march_c.sv] [file join $root rtl sram64x4_bist.sv] $copy
    set channel [open [file join $copy march_c.sv] a]
    puts $channel "module broken (input wire a"
    close $channel
    lassign [bist_bench --rtl $copy] status output
    list $status [string match "*iverilog failed on with_model*" $output]
} -result {1 1}

test no-work {no work folder and no SIGNOFF_DIR fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [catch {exec tclsh $script --rtl rtl --model x --params x --cases x 2>@1} output]
    array set env $saved
    list $code [string match "*no --work folder given*" $output]
} -result {1 1}

test unknown-argument {an unknown argument fails with the usage} -body {
    lassign [bist_bench --corner tt] status output
    list $status [string match "*unknown argument '--corner'*usage:*" $output]
} -result {1 1}

cleanupTests
