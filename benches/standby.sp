* sram64x4 standby current after a known write

.include ../spice/sram64x4.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* write 5 at address 0 and 10 at address 63, read address 0, then disable
* with the clock stopped high and later low
* The clock is parked high from 100 ns to 10.1 us and low from there to 20.1 us.
* Each level is held 10 us, so a node that floats would drift to its leakage balance.
Vclk_in clk_in 0 PWL(0 0 19.9n 0 20.1n {vdd} 29.9n {vdd} 30.1n 0 39.9n 0 40.1n {vdd} 49.9n {vdd} 50.1n 0
+ 59.9n 0 60.1n {vdd} 69.9n {vdd} 70.1n 0 79.9n 0 80.1n {vdd} 89.9n {vdd} 90.1n 0
+ 99.9n 0 100.1n {vdd} 10.0999u {vdd} 10.1001u 0)
Vcen_in cen_in 0 PWL(0 0 69.9n 0 70.1n {vdd})
Vwen_in wen_in 0 PWL(0 0 49.9n 0 50.1n {vdd})
Vaddr_in addr_in 0 PWL(0 0 29.9n 0 30.1n {vdd} 49.9n {vdd} 50.1n 0)
Vdin_in din_in 0 PWL(0 {vdd} 29.9n {vdd} 30.1n 0)
Vdinb_in dinb_in 0 PWL(0 0 29.9n 0 30.1n {vdd})

* pins, macro and output loads
* The address pins share one waveform and the data pins two, through 0 V links.
Vaddr0_in addr0_in addr_in 0
Vaddr1_in addr1_in addr_in 0
Vaddr2_in addr2_in addr_in 0
Vaddr3_in addr3_in addr_in 0
Vaddr4_in addr4_in addr_in 0
Vaddr5_in addr5_in addr_in 0
Vdin0_in din0_in din_in 0
Vdin1_in din1_in dinb_in 0
Vdin2_in din2_in din_in 0
Vdin3_in din3_in dinb_in 0
.include harness.spice

* start every cell of the array at data 0
.include ../spice/sram_array_ic.spice

.control
set num_threads=1
option klu
save i(Vdd) v(dout0) v(dout1) v(dout2) v(dout3)

* run both parked levels
* The step cap of 20 ns lets the quiet windows take long steps.
tran 1n 20.1u 0 20n

* average over the last microsecond of each level
meas tran current_high AVG i(Vdd) FROM=9.1u TO=10.1u
meas tran current_low AVG i(Vdd) FROM=19.1u TO=20.1u
let idd_high_ua = -current_high * 1e6
let idd_low_ua = -current_low * 1e6
let idd_ua = (idd_high_ua + idd_low_ua + abs(idd_high_ua - idd_low_ua)) / 2
print idd_high_ua idd_low_ua idd_ua

* data out must hold through standby
* Every output is compared, since a floating node could move either level. A
* measure that fails leaves its vector undefined, so no drift is printed.
meas tran dout0_at_read FIND v(dout0) AT=99n
meas tran dout1_at_read FIND v(dout1) AT=99n
meas tran dout2_at_read FIND v(dout2) AT=99n
meas tran dout3_at_read FIND v(dout3) AT=99n
meas tran dout0_at_end FIND v(dout0) AT=20.1u
meas tran dout1_at_end FIND v(dout1) AT=20.1u
meas tran dout2_at_end FIND v(dout2) AT=20.1u
meas tran dout3_at_end FIND v(dout3) AT=20.1u
let drift01 = max(abs(dout0_at_end - dout0_at_read), abs(dout1_at_end - dout1_at_read))
let drift23 = max(abs(dout2_at_end - dout2_at_read), abs(dout3_at_end - dout3_at_read))
let dout_drift_mv = max(drift01, drift23) * 1000
print dout_drift_mv

* report the CPU time for CI
rusage time totalcputime totiter traniter accept rejected
.endc

.end
