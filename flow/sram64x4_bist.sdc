# sram64x4_bist constraints

current_design sram64x4_bist

# macro access time
# bist_flow reads it from the model's parameter files and passes the slowest
# and fastest corner's sums here.
foreach name {SRAM_ACCESS_MAX_NS SRAM_ACCESS_MIN_NS} {
    if {![info exists ::env($name)] || ![string is double -strict $::env($name)]} {
        error "sram64x4_bist.sdc: $name is not set to a number; run the flow through scripts/bist_flow.tcl"
    }
}
set access_max $::env(SRAM_ACCESS_MAX_NS)
set access_min $::env(SRAM_ACCESS_MIN_NS)

# 50 MHz clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# macro inputs
# The macro registers them on the rising edge and needs them stable from
# 0.5 ns before to 0.5 ns after it.
set macro_inputs [get_ports {sram_cen sram_wen sram_addr[*] sram_din[*]}]
set_output_delay -clock clk -max 0.5 $macro_inputs
set_output_delay -clock clk -min -0.5 $macro_inputs

# macro data out
set macro_outputs [get_ports {sram_dout[*]}]
set_input_delay -clock clk -max $access_max $macro_outputs
set_input_delay -clock clk -min $access_min $macro_outputs

# functional pins and test mode
# They reach the macro through the mux, so the CPU logic must keep them
# stable for the macro's own 0.5 ns after the edge.
set functional [get_ports {cen wen addr[*] din[*] test_mode}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $functional
set_input_delay -clock clk -min 0.5 $functional

# tester pins
set tester_inputs [get_ports {bist_start rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs
set tester_outputs [get_ports {bist_done bist_fail}]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs
