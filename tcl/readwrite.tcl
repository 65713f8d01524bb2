# Read and write measures of the whole macro

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] pattern.tcl]

namespace eval readwrite {
    # vectors of the bench, as wrdata names them
    variable clock v(clk)
    variable sense v(xsram.sae)
    variable precharge v(xsram.pch_b)

    # tail device probe of benches/tail_on.spice
    # The probe is an nfet_01v8 of the tail's size, 4/0.15, and the sense
    # amplifier starts to evaluate where sae brings the tail to 100 nA a
    # square (W/L = 26.7), the device's constant-current threshold.
    variable tail_gate v(tail_gate)
    variable tail_current tail_current
    variable tail_on_amps 2.6667e-6
}

proc readwrite::dout {bit} { return "v(dout$bit)" }
proc readwrite::sbl {bit} { return "v(xsram.xcolumns.sbl$bit)" }
proc readwrite::sblb {bit} { return "v(xsram.xcolumns.sblb$bit)" }
proc readwrite::wordline {row} { return "v(xsram.wl$row)" }
proc readwrite::latch {bit} { return "v(xsram.xcolumns.xsense$bit.latch)" }
proc readwrite::latchb {bit} { return "v(xsram.xcolumns.xsense$bit.latchb)" }

# split of each bit at a time, in mV
# Nodes are sense (sbl, sblb) or latch (latch, latchb). Each split is signed
# so that a pair split the wrong way for the data reads negative.
proc readwrite::splits {table time data {nodes sense}} {
    switch -- $nodes {
        sense { set pair {sbl sblb} }
        latch { set pair {latch latchb} }
        default { error "readwrite: nodes must be sense or latch, not '$nodes'" }
    }
    lassign $pair true_node complement_node
    set result {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set difference [expr {[waveform::value_at $table [$true_node $bit] $time] \
            - [waveform::value_at $table [$complement_node $bit] $time]}]
        if {!(($data >> $bit) & 1)} {
            set difference [expr {-$difference}]
        }
        lappend result [expr {$difference * 1000.0}]
    }
    return $result
}

# level of sae at which the sense amplifier starts to evaluate
# The probe's gate ramps up before the first clock edge. The level is the
# gate voltage at which its drain current first reaches tail_on_amps.
proc readwrite::tail_on_level {table} {
    variable tail_gate
    variable tail_current
    variable tail_on_amps
    set times [dict get $table time]
    set time [waveform::crossing $table $tail_current $tail_on_amps rise \
        [lindex $times 0] [lindex $times end]]
    if {$time eq ""} {
        error "readwrite: the tail probe never reached [format %.3g $tail_on_amps] A"
    }
    return [waveform::value_at $table $tail_gate $time]
}

# measure a run of operations
# Operations are {cycle kind address data}. The result is a dict of figures
# and a list of messages about every read that went wrong.
proc readwrite::analyze {table operations vdd {start_data 0}} {
    variable clock
    variable sense
    variable precharge
    set half [expr {$vdd / 2.0}]
    set period [expr {$pattern::period_ns * 1e-9}]

    set messages {}
    set access_times {}
    set access_failures 0
    set splits {}
    set sense_failures 0
    set leak_max -Inf
    set precharge_margins {}
    set precharge_failures 0
    set previous_data $start_data
    set sae_splits {}
    set lead_times {}
    set tail_on [tail_on_level $table]
    set reads 0
    set reads_ok 0
    array set reads_good {}

    foreach operation $operations {
        lassign $operation cycle kind address data
        set edge [expr {[pattern::edge_ns $cycle] * 1e-9}]
        set next_edge [expr {$edge + $period}]
        set row [expr {$address >> 2}]

        # unselected word lines through the cycle
        for {set other 0} {$other < 16} {incr other} {
            if {$other == $row} {
                continue
            }
            set highest [waveform::maximum $table [wordline $other] $edge $next_edge]
            if {$highest > $leak_max} {
                set leak_max $highest
            }
        }

        # time from the word line falling below 10% to pch_b falling below 80%
        # The word line is one node in a capacitance-only extraction, so its far
        # end falls with it. 80% of the supply lies above the point where the
        # precharge devices start to conduct, and below the rail of the droop
        # bench, whose 180 mV would cross a 90% level by itself. A negative
        # margin means precharge started first.
        set precharge_level [expr {0.8 * $vdd}]
        set wordline_down [waveform::crossing $table [wordline $row] [expr {0.1 * $vdd}] fall $edge $next_edge]
        set precharge_off [waveform::crossing $table $precharge $precharge_level rise $edge $next_edge]
        set precharge_on ""
        if {$precharge_off ne ""} {
            set precharge_on [waveform::crossing $table $precharge $precharge_level fall $precharge_off $next_edge]
        }
        if {$wordline_down eq "" || $precharge_on eq ""} {
            incr precharge_failures
            lappend messages [format "cycle %d: word line %d or pch_b did not fall within the cycle" $cycle $row]
        } else {
            lappend precharge_margins [expr {($precharge_on - $wordline_down) * 1e9}]
        }

        if {$kind ne "r"} {
            continue
        }

        # data strobed 1 ns before the next edge
        set strobe [expr {$next_edge - 1e-9}]
        set got 0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {[waveform::value_at $table [dout $bit] $strobe] > $half} {
                set got [expr {$got | (1 << $bit)}]
            }
        }
        set good [expr {$got == $data}]
        incr reads
        incr reads_ok $good
        if {!$good} {
            lappend messages [format "cycle %d: read of address %d gave %x, expected %x" \
                $cycle $address $got $data]
        }
        if {![info exists reads_good($address)]} {
            set reads_good($address) 1
        }
        set reads_good($address) [expr {$reads_good($address) && $good}]

        # access on every bit that changes
        set clock_time [waveform::crossing $table $clock $half rise \
            [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]]
        if {$clock_time eq ""} {
            error "readwrite: no rising clock near [format %.1f [expr {$edge * 1e9}]] ns"
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            set now [expr {($data >> $bit) & 1}]
            set before [expr {($previous_data >> $bit) & 1}]
            if {$now == $before} {
                continue
            }
            set direction [expr {$now ? "rise" : "fall"}]
            set arrival [waveform::crossing $table [dout $bit] $half $direction $clock_time $next_edge]
            if {$arrival eq ""} {
                incr access_failures
                lappend messages [format "cycle %d: dout%d never moved" $cycle $bit]
            } else {
                lappend access_times [expr {($arrival - $clock_time) * 1e9}]
            }
        }
        set previous_data $data

        # split on the latch nodes where the tail starts to conduct
        # The sense inputs at half the supply on sae are kept as sae_split_mv.
        # Both are signed so that a wrong sign reads negative.
        set decision [waveform::crossing $table $sense $tail_on rise $edge $next_edge]
        set sense_time [waveform::crossing $table $sense $half rise $edge $next_edge]
        if {$decision eq "" || $sense_time eq ""} {
            incr sense_failures
            lappend messages [format "cycle %d: sense enable never rose" $cycle]
            continue
        }
        lappend splits {*}[splits $table $decision $data latch]
        lappend sae_splits {*}[splits $table $sense_time $data sense]
        set wordline_up [waveform::crossing $table [wordline $row] $half rise $edge $next_edge]
        if {$wordline_up ne ""} {
            lappend lead_times [expr {($decision - $wordline_up) * 1e9}]
        }
    }

    set words_ok 0
    foreach address [array names reads_good] {
        incr words_ok $reads_good($address)
    }
    set result [dict create words_ok $words_ok reads $reads reads_ok $reads_ok \
        wl_leak_max_mv [expr {$leak_max * 1000.0}] \
        access_failures $access_failures sense_failures $sense_failures messages $messages]
    if {[llength $access_times] > 0 && $access_failures == 0} {
        dict set result access_ns [tcl::mathfunc::max {*}$access_times]
    }
    dict set result tail_on_v $tail_on
    if {[llength $splits] > 0 && $sense_failures == 0} {
        dict set result split_mv [tcl::mathfunc::min {*}$splits]
        dict set result sae_split_mv [tcl::mathfunc::min {*}$sae_splits]
    }
    if {[llength $lead_times] > 0} {
        dict set result decision_after_wordline_ns [tcl::mathfunc::min {*}$lead_times]
    }
    dict set result precharge_failures $precharge_failures
    if {[llength $precharge_margins] > 0 && $precharge_failures == 0} {
        dict set result precharge_margin_ns [tcl::mathfunc::min {*}$precharge_margins]
    }
    return $result
}
