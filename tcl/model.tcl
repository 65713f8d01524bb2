# Stimulus and results of the SystemVerilog model

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] pattern.tcl]
source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] readwrite.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# sample standard deviation
proc model::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "model: a sigma needs at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# segments and split of every read on the whole macro
# The table needs v(clk), v(xsram.wle), v(xsram.sae), the sense inputs and
# latch nodes of the four bits and the tail probe. Edges are taken at half
# the supply. A read's split is the smallest over its bits of the latch
# nodes where the tail starts to conduct, and its sae split that of the sense
# inputs at half the supply on sae, both signed so that a wrong sign reads
# negative. The result lists one dict a read, and names the read of the
# smallest split.
proc model::read_path {table operations vdd} {
    set half [expr {$vdd / 2.0}]
    set period [expr {$pattern::period_ns * 1e-9}]
    set tail_on [readwrite::tail_on_level $table]
    set reads {}
    set worst ""
    foreach operation $operations {
        lassign $operation cycle kind address data
        if {$kind ne "r"} {
            continue
        }
        set edge [expr {[pattern::edge_ns $cycle] * 1e-9}]
        set next_edge [expr {$edge + $period}]
        set clock [waveform::crossing $table $readwrite::clock $half rise [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
        if {$clock eq ""} {
            error "model: no rising clock near [format %.1f [expr {$edge * 1e9}]] ns"
        }
        set wordline [waveform::crossing $table v(xsram.wle) $half rise $clock $next_edge]
        if {$wordline eq ""} {
            error "model: wle never rose in the read of cycle $cycle"
        }
        set sense [waveform::crossing $table $readwrite::sense $half rise $wordline $next_edge]
        if {$sense eq ""} {
            error "model: sae never rose after wle in the read of cycle $cycle"
        }

        # smallest split of the four bits
        set decision [waveform::crossing $table $readwrite::sense $tail_on rise $wordline $next_edge]
        if {$decision eq ""} {
            error "model: sae never reached the tail's level after wle in the read of cycle $cycle"
        }
        set splits [readwrite::splits $table $decision $data latch]
        set split [tcl::mathfunc::min {*}$splits]
        set split_bit [lsearch -exact -real $splits $split]
        set sae_split [lindex [readwrite::splits $table $sense $data sense] $split_bit]

        set read [dict create cycle $cycle address $address data $data \
            clk_to_wle_ns [expr {($wordline - $clock) * 1e9}] \
            wle_to_sae_ns [expr {($sense - $wordline) * 1e9}] \
            split_mv $split sae_split_mv $sae_split bit $split_bit]
        lappend reads $read
        if {$worst eq "" || $split < [dict get $worst split_mv]} {
            set worst $read
        }
    }
    if {$worst eq ""} {
        error "model: no read in the operations"
    }
    return [dict create reads $reads worst $worst]
}

# header of one mismatch sample
# The header holds the kit's mismatch switch at 0 and one seed. A sample
# gets a copy with the switch at 1 and its own seed, as signoff writes the
# header of its own samples, because a second .option seed is ignored.
proc model::sample_header {header seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "model: seed '$seed' is not a whole number from 1"
    }
    if {[regsub -all -line {^\.param MC_MM_SWITCH=0\s*$} $header ".param MC_MM_SWITCH=1" header] != 1} {
        error "model: the header does not set MC_MM_SWITCH=0 exactly once"
    }
    if {[llength [regexp -all -inline -line {^\.option seed=\d+\s*$} $header]] != 1} {
        error "model: the header does not set one .option seed"
    }
    return [regsub -line {^\.option seed=\d+\s*$} $header ".option seed=$seed"]
}

# pin levels of one operation
proc model::levels {operation} {
    lassign $operation cycle kind address data
    if {$kind ni {w r i}} {
        error "model: operation '$operation' is neither w, r nor i"
    }
    return [dict create cen [expr {$kind eq "i"}] wen [expr {$kind ne "w"}] addr $address din $data]
}

# the other level of a pin, every bit inverted
proc model::other_level {pin value} {
    switch -- $pin {
        cen - wen { return [expr {!$value}] }
        addr { return [expr {~$value & 63}] }
        din { return [expr {~$value & 15}] }
        default { error "model: no pin '$pin'" }
    }
}

# events of the model bench
# The clock follows the benches' timing. Every input holds its level only in
# the window around its edge and takes the other level of the next cycle
# outside it, as in the checkerboard benches, so the model sees each change
# at the middle of the transistors' 200 ps ramp.
proc model::write_events {path operations end_ns} {
    set half [expr {$pattern::period_ns / 2.0}]
    set ramp_half [expr {$pattern::edge_ns / 2.0}]
    set cycles [llength $operations]
    set events {}
    set current [levels [lindex $operations 0]]
    lappend events "0 clk 0"
    foreach pin {cen wen addr din} {
        lappend events "0 $pin [dict get $current $pin]"
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set edge [pattern::edge_ns [lindex $operations $cycle 0]]
        set now [levels [lindex $operations $cycle]]
        set next [expr {$cycle + 1 < $cycles ? [levels [lindex $operations $cycle+1]] : $now}]
        foreach pin {cen wen addr din} {
            if {[dict get $now $pin] != [dict get $current $pin]} {
                lappend events [format "%.3f %s %s" [expr {$edge - $stimulus::setup_ns - $ramp_half}] \
                    $pin [dict get $now $pin]]
            }
            set gap [other_level $pin [dict get $next $pin]]
            if {$gap != [dict get $now $pin]} {
                lappend events [format "%.3f %s %s" [expr {$edge + $stimulus::hold_ns + $ramp_half}] $pin $gap]
            }
            dict set current $pin $gap
        }
        lappend events [format "%.3f clk 1" $edge]
        lappend events [format "%.3f clk 0" [expr {$edge + $half}]]
    }
    lappend events [format "%.3f end" $end_ns]

    # keep the events in time order
    set events [lsort -real -index 0 $events]
    set channel [open $path w]
    puts $channel "# sram64x4 model events, written by tcl/model.tcl"
    puts $channel [join $events "\n"]
    close $channel
}

# the same operations as ngspice level sources
# Levels are 0 or 1 on <pin>_level, scaled to the supply by inputs_fixed.spice.
# Every input holds its level only inside the window, as in the checkerboard
# benches, and takes the other level after the last cycle too.
proc model::write_spice_stimulus {path operations} {
    set cycles [llength $operations]
    set pins {cen wen}
    for {set bit 0} {$bit < 6} {incr bit} { lappend pins addr$bit }
    for {set bit 0} {$bit < 4} {incr bit} { lappend pins din$bit }

    foreach pin $pins { set trace($pin) {} }
    foreach operation $operations {
        set now [levels $operation]
        lappend trace(cen) [dict get $now cen]
        lappend trace(wen) [dict get $now wen]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend trace(addr$bit) [expr {([dict get $now addr] >> $bit) & 1}]
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend trace(din$bit) [expr {([dict get $now din] >> $bit) & 1}]
        }
    }

    set channel [open $path w]
    puts $channel "* sram64x4 model bench stimulus"
    puts $channel "* Generated by tcl/model.tcl. Inputs hold their level only from 0.5 ns before to 0.5 ns after their edge."
    puts $channel [stimulus::clock_source $cycles]
    foreach pin $pins {
        puts $channel [stimulus::window_source $pin $trace($pin) [expr {![lindex $trace($pin) end]}]]
    }
    close $channel
}

# dout changes printed by the event bench
# Returns a list of {time_ns bits}, bits as printed, x included.
proc model::dout_events {text} {
    set events {}
    set ended 0
    foreach line [split $text "\n"] {
        if {[regexp {^dout\s+(\S+)\s+([01xz]{4})\s*$} $line -> time bits]} {
            lappend events [list $time $bits]
        } elseif {[regexp {^end\s} $line]} {
            set ended 1
        }
    }
    if {!$ended} {
        error "model: the event bench did not reach its end line"
    }
    return $events
}

# dout at a time, from the events
proc model::dout_at {events time} {
    set bits xxxx
    foreach event $events {
        lassign $event at value
        if {$at > $time} {
            break
        }
        set bits $value
    }
    return $bits
}

# access time of the model's reads
# Each read must settle to its word before the next edge. The result holds
# access_ns (the longest read) unless a read came out unknown or wrong, in
# which case unknown is 1.
proc model::read_access {events operations} {
    set messages {}
    set longest {}
    set unknown 0
    foreach operation $operations {
        lassign $operation cycle kind address data
        if {$kind ne "r"} {
            continue
        }
        set edge [pattern::edge_ns $cycle]
        set next_edge [expr {$edge + $pattern::period_ns}]
        set expected [format %04b $data]
        set bits [dout_at $events [expr {$next_edge - 1.0}]]
        if {$bits ne $expected} {
            set unknown 1
            lappend messages "cycle $cycle: read of address $address gave $bits, expected $expected"
            continue
        }
        set arrival ""
        foreach event $events {
            lassign $event at value
            if {$at > $edge && $at < $next_edge && $value eq $expected} {
                set arrival $at
                break
            }
        }
        if {$arrival eq ""} {
            set unknown 1
            lappend messages "cycle $cycle: dout did not change to $expected after the edge"
            continue
        }
        lappend longest [expr {$arrival - $edge}]
        lappend messages [format "cycle %d: read of address %d gave %s after %.4f ns" \
            $cycle $address $bits [expr {$arrival - $edge}]]
    }
    set result [dict create unknown $unknown messages $messages]
    if {!$unknown && [llength $longest] > 0} {
        dict set result access_ns [tcl::mathfunc::max {*}$longest]
    } elseif {!$unknown} {
        dict set result unknown 1
        dict lappend result messages "no read in the operations"
    }
    return $result
}

# reads that did not return their word
# Returns a list of {cycle address got expected}, got as printed.
proc model::wrong_reads {events operations} {
    set wrong {}
    foreach operation $operations {
        lassign $operation cycle kind address data
        if {$kind ne "r"} {
            continue
        }
        set strobe [expr {[pattern::edge_ns $cycle] + $pattern::period_ns - 1.0}]
        set bits [dout_at $events $strobe]
        set expected [format %04b $data]
        if {$bits ne $expected} {
            lappend wrong [list $cycle $address $bits $expected]
        }
    }
    return $wrong
}

# compile and run the event bench on the model
# defines is a list of NAME=VALUE for iverilog. Returns the bench's output;
# a compile error, a $fatal or a missing end line raises an error.
proc model::run {work_dir parameters events {defines {}}} {
    variable root
    set sources [list [file join $root model sram64x4.sv] [file join $root benches model_events.sv]]
    set flags {}
    foreach define $defines {
        lappend flags -D$define
    }
    if {[llength $defines] > 0} {
        lappend sources [file join $root benches model_alias.sv]
    }
    file mkdir $work_dir
    set binary [file join $work_dir model_events.vvp]
    if {[catch {exec iverilog -g2012 {*}$flags -o $binary {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    set status [catch {exec vvp -n $binary +sram64x4_params=$parameters +events=$events 2>@1} text]
    if {$status != 0 || [regexp -line {^(FATAL|VVP ERROR|ERROR).*$} $text line]} {
        error "model: vvp failed: $text"
    }
    dout_events $text
    return $text
}
