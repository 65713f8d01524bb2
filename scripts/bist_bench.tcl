# March C- self-test bench

set root [file dirname [file dirname [file normalize [info script]]]]

set usage "usage: tclsh scripts/bist_bench.tcl --rtl DIR --model FILE --params FILE --cases FILE \[--work DIR\]
The work folder is --work, or SIGNOFF_DIR when signoff runs the bench."

set words 64
set march {
    {up   w0}
    {up   r0 w1}
    {up   r1 w0}
    {down r0 w1}
    {down r1 w0}
    {up   r0}
}

# settings of each fault kind, with the values each may take
# An empty list of values means an address from 0 to 63.
set kinds {
    none        {}
    stuck_at    {address {} bit {0 1 2 3} value {0 1}}
    transition  {address {} bit {0 1 2 3} blocked {rise fall}}
    no_cell     {address {} read {0 1 hold}}
    shared_cell {address {} other {}}
    two_cells   {address {} other {} combine {and or}}
    inversion   {aggressor {} victim {} bit {0 1 2 3} edge {rise fall}}
    idempotent  {aggressor {} victim {} bit {0 1 2 3} edge {rise fall} value {0 1}}
    state       {aggressor {} victim {} bit {0 1 2 3} state {0 1} value {0 1}}
}

proc fail {message} {
    puts stderr "bist_bench: error: $message"
    exit 1
}

# read the command line
proc parse_arguments {arguments} {
    set options [dict create]
    foreach {name value} $arguments {
        if {$name ni {--rtl --model --params --cases --work}} {
            fail "unknown argument '$name'\n$::usage"
        }
        if {$value eq ""} {
            fail "$name needs a value\n$::usage"
        }
        dict set options $name $value
    }
    if {[llength $arguments] % 2 != 0} {
        fail "arguments must come in pairs\n$::usage"
    }
    if {![dict exists $options --work]} {
        if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
            fail "no --work folder given and SIGNOFF_DIR is not set\n$::usage"
        }
        dict set options --work $::env(SIGNOFF_DIR)
    }
    foreach name {--rtl --model --params --cases} {
        if {![dict exists $options $name]} {
            fail "$name is missing\n$::usage"
        }
    }
    foreach name {--model --params --cases} {
        if {![file isfile [dict get $options $name]]} {
            fail "$name [dict get $options $name] does not exist"
        }
    }
    if {![file isdirectory [dict get $options --rtl]]} {
        fail "--rtl [dict get $options --rtl] is not a folder"
    }
    return $options
}

# read the fault cases, one a line
# Each case is a dict of name, kind, settings (as plusargs) and reason, which
# is empty unless March C- is expected to let the fault escape.
proc read_cases {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cases {}
    set names {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"

        set reason ""
        if {[regexp {^(.*?)\s+escapes(\s+(.*))?$} $line -> line - reason]} {
            set reason [string trim $reason]
            if {[llength $reason] < 3} {
                fail "$where: 'escapes' needs a reason of three words or more"
            }
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            fail "$where: a case needs a name and a kind: '$line'"
        }
        lassign $fields name kind
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail "$where: '$name' is not a case name (lower case, digits and _)"
        }
        if {$name in $names} {
            fail "$where: case '$name' is listed twice"
        }
        if {![dict exists $::kinds $kind]} {
            fail "$where: unknown fault kind '$kind' (one of [join [dict keys $::kinds] {, }])"
        }
        if {$kind eq "none" && $reason ne ""} {
            fail "$where: the fault-free case cannot escape"
        }

        set allowed [dict get $::kinds $kind]
        set settings [dict create]
        foreach field [lrange $fields 2 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $field -> key value]} {
                fail "$where: '$field' is not a SETTING=VALUE pair"
            }
            if {![dict exists $allowed $key]} {
                fail "$where: a $kind fault takes no setting '$key'"
            }
            if {[dict exists $settings $key]} {
                fail "$where: setting '$key' is given twice"
            }
            set values [dict get $allowed $key]
            if {$values eq {}} {
                if {![string is digit -strict $value] || $value > 63} {
                    fail "$where: $key=$value is not an address from 0 to 63"
                }
                set value [scan $value %d]
            } elseif {$value ni $values} {
                fail "$where: $key=$value is not one of [join $values {, }]"
            }
            dict set settings $key $value
        }
        foreach key [dict keys $allowed] {
            if {![dict exists $settings $key]} {
                fail "$where: a $kind fault needs $key="
            }
        }
        foreach {first second} {address other aggressor victim} {
            if {[dict exists $settings $first] && [dict exists $settings $second]
                    && [dict get $settings $first] == [dict get $settings $second]} {
                fail "$where: $first and $second must be different addresses"
            }
        }

        lappend names $name
        lappend cases [dict create name $name kind $kind settings $settings reason $reason]
    }
    if {[llength $cases] == 0} {
        fail "$path lists no cases"
    }
    if {"none" ni [lmap case $cases {dict get $case kind}]} {
        fail "$path has no fault-free case (kind none)"
    }
    return $cases
}

# expand the March into the operations the macro must register
# Each line is r or w, the address and the data in hex, as the testbench
# writes them.
proc reference_trace {} {
    set trace {}
    foreach element $::march {
        set operations [lassign $element order]
        set addresses {}
        for {set address 0} {$address < $::words} {incr address} {
            lappend addresses $address
        }
        if {$order eq "down"} {
            set addresses [lreverse $addresses]
        }
        foreach address $addresses {
            foreach operation $operations {
                set kind [string index $operation 0]
                set data [expr {[string index $operation 1] ? "f" : "0"}]
                lappend trace [format "%s %02x %s" $kind $address $data]
            }
        }
    }
    return $trace
}

# count the positions where two traces differ
proc trace_misses {expected found} {
    set misses 0
    set shown 0
    set length [expr {max([llength $expected], [llength $found])}]
    for {set index 0} {$index < $length} {incr index} {
        set want [lindex $expected $index]
        set got [lindex $found $index]
        if {$want ne $got} {
            incr misses
            if {$shown < 5} {
                puts "  operation $index: expected '$want', found '$got'"
                incr shown
            }
        }
    }
    return $misses
}

proc compile {name sources defines work} {
    set image [file join $work $name.vvp]
    set log [file join $work $name.compile.log]
    set command [list iverilog -g2012 -Wall -s bist_tb -o $image]
    foreach define $defines {
        lappend command -D$define
    }
    puts "bist_bench: compiling $name"
    if {[catch {exec {*}$command {*}$sources > $log 2>@1} message]} {
        puts [read_text $log]
        fail "iverilog failed on $name: $message"
    }
    if {![file isfile $image]} {
        fail "iverilog wrote no $image"
    }
    return $image
}

proc read_text {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run one simulation and return its done, fail and trace
proc simulate {image label plusargs work} {
    set trace_path [file join $work $label.trace]
    set log [file join $work $label.log]
    file delete $trace_path
    if {[catch {exec vvp -n $image +trace=$trace_path {*}$plusargs > $log 2>@1} message]} {
        puts [read_text $log]
        fail "vvp failed on $label: $message"
    }
    set text [read_text $log]
    foreach bad {FATAL ERROR} {
        if {[string first $bad $text] >= 0} {
            puts $text
            fail "vvp reported an error on $label"
        }
    }
    set result [dict create]
    foreach name {bist_done bist_fail done_cycles} {
        if {[regexp -line "^$name = (\\S+)\$" $text -> value]} {
            dict set result $name $value
        } else {
            puts $text
            fail "$label printed no '$name = ' line, see $log"
        }
    }
    if {![regexp -line {^bist_tb finished$} $text]} {
        fail "$label did not reach its end, see $log"
    }
    if {![file isfile $trace_path]} {
        fail "$label wrote no trace $trace_path"
    }
    dict set result trace [split [string trim [read_text $trace_path]] "\n"]
    return $result
}

set options [parse_arguments $argv]
set work [file normalize [dict get $options --work]]
file mkdir $work
set rtl [dict get $options --rtl]
set cases [read_cases [dict get $options --cases]]
puts "bist_bench: [llength $cases] cases from [dict get $options --cases]"

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set rtl_sources {}
foreach name {march_c.sv sram64x4_bist.sv} {
    set path [file join $rtl $name]
    if {![file isfile $path]} {
        fail "no $path"
    }
    lappend rtl_sources $path
}

set reference [reference_trace]
puts "bist_bench: reference March C- has [llength $reference] operations over $words words"

set model_image [compile with_model \
    [list [file join $root tb bist_tb.sv] {*}$rtl_sources [dict get $options --model]] {} $work]
set bench_image [compile with_bench_memory \
    [list [file join $root tb bist_tb.sv] [file join $root tb fault_memory.sv] {*}$rtl_sources] BENCH_MEMORY $work]

set failures 0

# clean run on the model
puts "bist_bench: clean run on [dict get $options --model] with [dict get $options --params]"
set result [simulate $model_image model_clean \
    [list +sram64x4_params=[dict get $options --params]] $work]
set misses [trace_misses $reference [dict get $result trace]]
puts "bist_bench: model run: bist_done [dict get $result bist_done], bist_fail [dict get $result bist_fail],\
    [llength [dict get $result trace]] operations, $misses differ from the reference"
incr failures $misses
if {[dict get $result bist_done] ne "1"} {
    puts "bist_bench: FAIL model run: bist_done did not rise"
    incr failures
}
if {[dict get $result bist_fail] ne "0"} {
    puts "bist_bench: FAIL model run: bist_fail is [dict get $result bist_fail] on the clean model"
    incr failures
}

# one fault at a time in the bench memory
set run 0
set detected 0
set missed {}
foreach case $cases {
    set name [dict get $case name]
    set kind [dict get $case kind]
    set plusargs [list +fault=$kind]
    dict for {key value} [dict get $case settings] {
        lappend plusargs +$key=$value
    }
    set result [simulate $bench_image $name $plusargs $work]
    set done [dict get $result bist_done]
    set raised [expr {[dict get $result bist_fail] eq "1"}]

    if {$done ne "1"} {
        puts "bist_bench: FAIL $name: bist_done did not rise"
        incr failures
        continue
    }
    if {$kind eq "none"} {
        set misses [trace_misses $reference [dict get $result trace]]
        incr failures $misses
        puts "bist_bench: $name: bist_fail [dict get $result bist_fail],\
            $misses operations differ from the reference"
        if {$raised} {
            puts "bist_bench: FAIL $name: bist_fail rose on the fault-free bench memory"
            incr failures
        }
        continue
    }

    incr run
    set reason [dict get $case reason]
    if {$raised} {
        incr detected
        if {$reason ne ""} {
            puts "bist_bench: FAIL $name: detected, but the case says it escapes"
            incr failures
        } else {
            puts "bist_bench: $name detected"
        }
    } else {
        lappend missed $name
        if {$reason ne ""} {
            puts "bist_bench: $name missed, as expected: $reason"
        } else {
            puts "bist_bench: FAIL $name missed"
            incr failures
        }
    }
}

puts "faults_run = $run"
puts "faults_detected = $detected"
puts "faults_missed = [llength $missed]"
if {[llength $missed] > 0} {
    puts "bist_bench: missed: [join $missed {, }]"
}
puts "failures = $failures"
