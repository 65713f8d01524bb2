* sram64x4 supply current of each block, writes and reads alternating at 50 MHz

* The macro with a supply for each block, typed out by
* scripts/block_supplies.tcl before the run (make active_blocks).
.include ../build/active_blocks/sram64x4.spice
.include alternate.spice

* supplies, one a block
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcontrol vdd_control 0 {vdd}
Vdecoder vdd_decoder 0 {vdd}
Varray vdd_array 0 {vdd}
Vprecharge vdd_precharge 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vsense vdd_sense 0 {vdd}

* inputs swing to the supply
.include inputs_fixed.spice

* pins, macro and output loads
.include harness.spice

* start every cell of the array at data 0
.include ../spice/sram_array_ic.spice

.control
set num_threads=1
option klu
save i(Vdd) i(Vcontrol) i(Vdecoder) i(Varray) i(Vprecharge) i(Vmux) i(Vsense)

* run the 18 cycles of the active bench and average over the last 16, then
* run them again at reltol 1e-4
* No reset comes between the runs: a reset reads the circuit again and drops
* the options set here, so the second run would not be at reltol 1e-4. The
* first total is kept in a variable, since each run starts a new plot.
foreach tolerance 1e-3 1e-4
  option reltol=$tolerance
  tran 0.2n 380n
  meas tran control AVG i(Vcontrol) FROM=60n TO=380n
  meas tran decoder AVG i(Vdecoder) FROM=60n TO=380n
  meas tran array AVG i(Varray) FROM=60n TO=380n
  meas tran precharge AVG i(Vprecharge) FROM=60n TO=380n
  meas tran mux AVG i(Vmux) FROM=60n TO=380n
  meas tran sense AVG i(Vsense) FROM=60n TO=380n
  meas tran pins AVG i(Vdd) FROM=60n TO=380n
  let total_ua = -(control + decoder + array + precharge + mux + sense + pins) * 1e6
  if $tolerance = 1e-3
    let control_ua = -control * 1e6
    let decoder_ua = -decoder * 1e6
    let array_ua = -array * 1e6
    let precharge_ua = -precharge * 1e6
    let mux_ua = -mux * 1e6
    let sense_ua = -sense * 1e6
    let idd_ua = total_ua
    print control_ua decoder_ua array_ua precharge_ua mux_ua sense_ua idd_ua
    set first_total = "$&total_ua"
  else
    let idd_reltol_ua = total_ua
    let reltol_change_pct = 100 * (idd_reltol_ua - $first_total) / $first_total
    print idd_reltol_ua reltol_change_pct
  end
end

* report the CPU time
rusage time totalcputime totiter traniter accept rejected
.endc

.end
