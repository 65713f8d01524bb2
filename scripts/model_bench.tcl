# sram64x4 model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl readwrite.tcl]
source [file join $root tcl model.tcl]

proc fail {message} {
    puts stderr "model_bench: error: $message"
    exit 1
}

proc progress {message} {
    puts "model_bench: $message"
    flush stdout
}

# read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_PROCESS} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
}
set run_dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
}
foreach path [list $run_dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
    if {![file exists $path]} {
        fail "'$path' does not exist"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
cd $run_dir
progress "corner $corner ($env(SIGNOFF_PROCESS), $vdd V, $env(SIGNOFF_TEMP) C) in $run_dir"

# ngspice settings of every run
# One thread a run, and the compatibility mode that the kit's models need.
set init_dir [file join $run_dir spiceinit]
file mkdir $init_dir
set channel [open [file join $init_dir .spiceinit] w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $channel
set env(SPICE_USERINIT_DIR) $init_dir

set spice_seconds 0.0

# write a deck from a bench template
# The template's title stays first, the header and the cells follow it, and
# each relative .include is taken from benches/ or, for a generated file,
# from the run folder.
proc compose {template deck header {generated {}}} {
    global root run_dir env
    set path [file join $root benches $template]
    if {![file readable $path]} {
        fail "cannot read bench template $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string index $title 0] eq "."} {
        fail "$path does not begin with a title line"
    }
    set text [list $title ".include $header" ".include $env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> name] && [file pathtype $name] eq "relative"} {
            if {$name in $generated} {
                set included [file join $run_dir $name]
            } else {
                set included [file normalize [file join $root benches $name]]
            }
            if {![file readable $included]} {
                fail "$template includes '$name', which is not at $included"
            }
            set line ".include $included"
        }
        lappend text $line
    }
    set channel [open [file join $run_dir $deck] w]
    puts $channel [join $text "\n"]
    close $channel
}

# run one deck and return its log
proc run_spice {deck} {
    global run_dir spice_seconds
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status != 0} {
        fail "ngspice failed on $deck, see [file join $run_dir $log]: $message"
    }
    if {[string match -nocase "*redefinition of .subckt*" $text]} {
        fail "$log holds 'redefinition of .subckt', so a cell's drawn copy may have been dropped"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\b} $line] || [regexp {simulation\(s\) aborted|doAnalyses:} $line]} {
            fail "$log: $line"
        }
    }
    if {![regexp {Total elapsed time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        fail "$log has no run time, so ngspice did not reach the end of its control block"
    }
    set spice_seconds [expr {$spice_seconds + $seconds}]
    return $text
}

# fetch a printed figure from a log
proc figure {text name deck} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        fail "$deck printed no figure $name"
    }
    return $value
}

# the read of at most four cycles
# Column 15 (bit 3 at column position 3) lies beside the replica bitline,
# whose fall coupled onto bl15 before the array's shield track and took the
# most from the split of a read of 1 there. Cycle 3 reads address 59 as 1010
# right after address 63 was read as 0101 on the same columns, so every bit
# reads the opposite of the read before it on its sense amplifier. The array
# starts at data 0, so every other cell on each column leaks onto its
# bitline. Every bit of dout moves in both reads, and the parameters come
# from the read and bit of least latch split.
set operations {{0 w 63 5} {1 w 59 10} {2 r 63 5} {3 r 59 10}}
set end_ns [pattern::edge_ns [llength $operations]]
model::write_events [file join $run_dir model_events.txt] $operations $end_ns
model::write_spice_stimulus [file join $run_dir model_stimulus.spice] $operations

# the same cycles on the whole macro
progress "the model's read on the whole macro (drawn array, schematic periphery)"
compose model_macro.sp model_macro.sp $env(SIGNOFF_HEADER) {model_stimulus.spice}
run_spice model_macro.sp
if {[catch {
    set table [waveform::load [file join $run_dir model_macro.dat]]
    set macro [readwrite::analyze $table $operations $vdd]
} message]} {
    fail $message
}
foreach line [dict get $macro messages] {
    progress "transistors: $line"
}

# print the row's failing figure and stop
# The sense, standby, offset and Icarus runs are skipped once the row has
# failed, since none of them could make it pass.
proc stop_failing {reason} {
    global spice_seconds
    progress "$reason; the error is printed as 1000 %, which fails the row"
    puts "access_error_pct = 1000"
    puts [format "spice_s = %.1f" $spice_seconds]
    exit 0
}

# stop at a wrong read on transistors
# A wrong read is a failure of the circuit, not of the run, and leaves no
# access time for the model to agree with.
set wrong ""
if {[dict get $macro reads_ok] != [dict get $macro reads]} {
    set wrong "read [dict get $macro reads_ok] of [dict get $macro reads] words right"
} elseif {![dict exists $macro access_ns]} {
    set wrong "[dict get $macro access_failures] output edges never came"
}
if {$wrong ne ""} {
    stop_failing "transistors: $wrong, so they give no access time to agree with"
}
if {[catch {model::read_path $table $operations $vdd} path]} {
    fail $path
}

# segments and split of the read with the smallest split
foreach read [dict get $path reads] {
    progress [format "cycle %d, read of address %d: clk to wle %.3f ns, wle to sae %.3f ns, split %.1f mV on the latch, %.1f mV on the sense inputs at sae, bit %d" \
        [dict get $read cycle] [dict get $read address] [dict get $read clk_to_wle_ns] \
        [dict get $read wle_to_sae_ns] [dict get $read split_mv] [dict get $read sae_split_mv] [dict get $read bit]]
}
set worst [dict get $path worst]
set clk_to_wle_ns [dict get $worst clk_to_wle_ns]
set wle_to_sae_ns [dict get $worst wle_to_sae_ns]
set split_mv [dict get $worst split_mv]
set sae_split_mv [dict get $worst sae_split_mv]
progress "segments and split from the read of cycle [dict get $worst cycle]"
if {$clk_to_wle_ns <= 0 || $wle_to_sae_ns <= 0} {
    fail "the read of cycle [dict get $worst cycle] gave a segment of zero or less"
}

# stop at a split that no offset sigma lets through
# The model needs a split of 30 mV plus 6.4 offset sigma, so below 30 mV its
# read gives x whatever the offset runs find.
if {$split_mv < 30.0} {
    stop_failing [format "split %.1f mV on the latch is below the 30 mV that the model needs at any offset sigma, so its read gives x" $split_mv]
}

# sense enable to data out, the bitlines split as the sense inputs at sae
# A split below 30 mV is run at 30 mV, because the latch may not resolve
# at a split of a few mV (or of the wrong sign) within the run. The model
# rejects such a read on its split anyway, since its limit is 30 mV plus
# 6.4 offset sigma.
progress "sense run at the sense inputs' split at sae"
compose model_sense.sp model_sense.sp $env(SIGNOFF_HEADER)
set sense_split [expr {max($sae_split_mv, 30.0)}]
set channel [open model_sense.sp r]
set text [read $channel]
close $channel
if {![regsub -line {^\.param split_mv=.*$} $text ".param split_mv=$sense_split" text]} {
    fail "model_sense.sp has no split_mv parameter"
}
set channel [open model_sense.sp w]
puts -nonewline $channel $text
close $channel
set log [run_spice model_sense.sp]
set sae_to_dout_rise_ns [figure $log sae_to_dout_rise_ns model_sense.sp]
set sae_to_dout_fall_ns [figure $log sae_to_dout_fall_ns model_sense.sp]
set sae_to_dout_ns [expr {max($sae_to_dout_rise_ns, $sae_to_dout_fall_ns)}]
progress [format "sae to dout %.3f ns rising, %.3f ns falling" $sae_to_dout_rise_ns $sae_to_dout_fall_ns]

# standby current, from the standby bench's own deck
progress "standby run"
compose standby.sp standby.sp $env(SIGNOFF_HEADER)
set log [run_spice standby.sp]
set standby_ua [figure $log idd_ua standby.sp]
progress [format "standby %.4f uA" $standby_ua]

# sense-amplifier offset, 40 fixed-seed mismatch samples
# Each sample runs the sense_offset deck as it stands, with the sample's
# header, so that the sigma is that of the sense_offset rows.
set channel [open $env(SIGNOFF_HEADER) r]
set header [read $channel]
close $channel
set samples 40
set offsets {}
set reads 0
for {set seed 1} {$seed <= $samples} {incr seed} {
    if {[catch {model::sample_header $header $seed} text]} {
        fail $text
    }
    set sample_header [file join $run_dir offset_header_$seed.spice]
    set channel [open $sample_header w]
    puts -nonewline $channel $text
    close $channel
    compose sense_offset.sp offset_$seed.sp $sample_header
    set log [run_spice offset_$seed.sp]
    set offset [figure $log offset_mv offset_$seed.sp]
    set count [figure $log offset_reads offset_$seed.sp]
    if {![string is integer -strict $count] || $count < 1} {
        fail "offset_$seed.sp printed $count reads"
    }
    incr reads $count
    lappend offsets $offset
    progress "offset sample $seed of $samples: $offset mV after $count reads"
}
set offset_sigma_mv [model::sigma $offsets]
set distinct [llength [lsort -unique -real $offsets]]
progress [format "offset sigma %.2f mV over %d samples, %d distinct, from %.2f to %.2f mV, %d reads" \
    $offset_sigma_mv $samples $distinct [tcl::mathfunc::min {*}$offsets] [tcl::mathfunc::max {*}$offsets] $reads]
if {$distinct < $samples / 4} {
    fail "only $distinct of $samples offset samples differ, so mismatch did not take effect"
}

# write the parameter file of the corner
# It takes the corner's name only once the transistors have read right.
set parameters [file join $run_dir model_params.txt]
set channel [open $parameters w]
puts $channel "# sram64x4 model parameters, written by scripts/model_bench.tcl at $corner"
puts $channel "# Generated by the model bench of signoff/sram64x4.toml (make model_params). Do not edit by hand."
puts $channel "# $env(SIGNOFF_PROCESS), $vdd V, $env(SIGNOFF_TEMP) C; drawn array extracted, periphery from its schematics."
puts $channel "# Segments and split from the read of address [dict get $worst address] in cycle [dict get $worst cycle], smallest on bit [dict get $worst bit]."
puts $channel "corner $corner"
puts $channel [format "clk_to_wle_ns %.4f" $clk_to_wle_ns]
puts $channel [format "wle_to_sae_ns %.4f" $wle_to_sae_ns]
puts $channel [format "sae_to_dout_ns %.4f" $sae_to_dout_ns]
puts $channel [format "split_mv %.2f" $split_mv]
puts $channel [format "offset_sigma_mv %.3f" $offset_sigma_mv]
puts $channel [format "standby_ua %.5f" $standby_ua]
close $channel
progress "wrote $parameters"

# the model in Icarus
progress "model read in Icarus"
set sources [list [file join $root model sram64x4.sv] [file join $root benches model_events.sv]]
if {[catch {exec iverilog -g2012 -o model_events.vvp {*}$sources 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n model_events.vvp +sram64x4_params=$parameters +events=model_events.txt > model_events.log 2>@1} message]} {
    fail "vvp failed, see [file join $run_dir model_events.log]: $message"
}
set channel [open model_events.log r]
set text [read $channel]
close $channel
if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $text line]} {
    fail "model_events.log: $line"
}
set model_read [model::read_access [model::dout_events $text] $operations]
foreach line [dict get $model_read messages] {
    progress "model: $line"
}

# print the figures
puts [format "clk_to_wle_ns = %.4f" $clk_to_wle_ns]
puts [format "wle_to_sae_ns = %.4f" $wle_to_sae_ns]
puts [format "sae_to_dout_ns = %.4f" $sae_to_dout_ns]
puts [format "split_mv = %.2f" $split_mv]
puts [format "offset_sigma_mv = %.3f" $offset_sigma_mv]
puts [format "split_needed_mv = %.2f" [expr {6.4 * $offset_sigma_mv + 30.0}]]
puts [format "standby_ua = %.5f" $standby_ua]
set transistor_access_ns [dict get $macro access_ns]
puts [format "transistor_access_ns = %.4f" $transistor_access_ns]
if {[dict get $model_read unknown]} {
    progress "the model's read came out unknown or wrong, so the error is printed as 1000 %, which fails the row"
    puts "access_error_pct = 1000"
} else {
    set model_access_ns [dict get $model_read access_ns]
    puts [format "model_access_ns = %.4f" $model_access_ns]
    puts [format "access_error_pct = %.2f" \
        [expr {abs($model_access_ns - $transistor_access_ns) / $transistor_access_ns * 100.0}]]
}
puts [format "spice_s = %.1f" $spice_seconds]
file copy -force $parameters [file join $run_dir $corner.txt]
progress "wrote [file join $run_dir $corner.txt]"
