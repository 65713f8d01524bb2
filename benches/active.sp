* sram64x4 supply current with writes and reads alternating at 50 MHz

.include ../spice/sram64x4.spice
.include alternate.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* inputs swing to the supply
.include inputs_fixed.spice

* pins, macro and output loads
.include harness.spice

* start every cell of the array at data 0
.include ../spice/sram_array_ic.spice

.control
set num_threads=1
option klu
save i(Vdd) v(dout0)

* run 18 cycles
tran 0.2n 380n

* average over the last 16 cycles, after two to settle
meas tran current AVG i(Vdd) FROM=60n TO=380n
let idd_ua = -current * 1e6
print idd_ua

* report the CPU time for CI
rusage time totalcputime totiter traniter accept rejected
.endc

.end
