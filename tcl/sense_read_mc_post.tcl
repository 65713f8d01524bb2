# Figures of one sample of the worst read

source [file join [file dirname [info script]] sense_read_mc.tcl]

proc fail {message} {
    puts stderr "sense_read_mc_post: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD '$vdd' is not a supply voltage"
}

# measure both reads
set path [file join $env(SIGNOFF_DIR) sense_read_mc.dat]
if {[catch {
    puts "sense_read_mc_post: loading $path"
    set table [waveform::load $path]
    set result [readwrite::analyze $table $read_mc::operations $vdd]
} message]} {
    fail $message
}
foreach line [dict get $result messages] {
    puts "sense_read_mc_post: $line"
}

# print the figures
# A read that misses its word is a finding, so it is counted, not failed.
puts "wrong_reads = [expr {[dict get $result reads] - [dict get $result reads_ok]}]"
if {![dict exists $result split_mv]} {
    fail "no split, sense enable missed [dict get $result sense_failures] reads"
}
puts [format "split_mv = %.1f" [dict get $result split_mv]]
puts [format "sae_split_mv = %.1f" [dict get $result sae_split_mv]]
if {[dict exists $result decision_after_wordline_ns]} {
    puts [format "decision_after_wordline_ns = %.3f" [dict get $result decision_after_wordline_ns]]
}
if {[dict exists $result access_ns]} {
    puts [format "access_ns = %.3f" [dict get $result access_ns]]
} else {
    puts "sense_read_mc_post: no access_ns, [dict get $result access_failures] output edges never came"
}
