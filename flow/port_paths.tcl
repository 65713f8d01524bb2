# Port paths of sram64x4_bist

set report [file join $::env(REPORTS_DIR) 6_port_paths.rpt]
set functional [get_ports {cen wen addr[*] din[*] test_mode}]
set macro_inputs [get_ports {sram_cen sram_wen sram_addr[*] sram_din[*]}]

# write the mux and macro pin paths at both corners
set channel [open $report w]
puts $channel "Paths through the functional mux and to and from the macro's pins, both corners"
close $channel
foreach {title options} [list \
    "functional pins to the macro, max" [list -from $functional -to $macro_inputs -path_delay max] \
    "functional pins to the macro, min" [list -from $functional -to $macro_inputs -path_delay min] \
    "controller to the macro, max" [list -from [all_registers] -to $macro_inputs -path_delay max] \
    "controller to the macro, min" [list -from [all_registers] -to $macro_inputs -path_delay min] \
    "macro data out to the controller, max" [list -from [get_ports {sram_dout[*]}] -path_delay max] \
    "macro data out to the controller, min" [list -from [get_ports {sram_dout[*]}] -path_delay min]] {
    foreach corner {slow fast} {
        set channel [open $report a]
        puts $channel "\n== $title, corner $corner"
        close $channel
        report_checks {*}$options -corner $corner -format end -group_path_count 1 >> $report
    }
}
