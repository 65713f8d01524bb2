* sram64x4 standby current for the model

.include ../spice/sram64x4.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* write 5 at address 0 and read it, then disable with the clock parked
* high from 50 ns to 1.05 us and low from there to 2.05 us
Vclk_in clk_in 0 PWL(0 0 4.9n 0 5.1n {vdd} 14.9n {vdd} 15.1n 0 24.9n 0 25.1n {vdd} 34.9n {vdd} 35.1n 0
+ 44.9n 0 45.1n {vdd} 1.0499u {vdd} 1.0501u 0)
Vcen_in cen_in 0 PWL(0 0 34.9n 0 35.1n {vdd})
Vwen_in wen_in 0 PWL(0 0 14.9n 0 15.1n {vdd})
Vaddr_in addr_in 0 0
Vdin_in din_in 0 {vdd}
Vdinb_in dinb_in 0 0

* pins, macro and output loads
* The address pins share one source and the data pins two, through 0 V links.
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
save i(Vdd)
tran 1n 2.05u 0 20n

* average over the last 0.3 us of each level, and keep the larger
meas tran current_high AVG i(Vdd) FROM=0.75u TO=1.05u
meas tran current_low AVG i(Vdd) FROM=1.75u TO=2.05u
let idd_high_ua = -current_high * 1e6
let idd_low_ua = -current_low * 1e6
let standby_ua = (idd_high_ua + idd_low_ua + abs(idd_high_ua - idd_low_ua)) / 2
print idd_high_ua idd_low_ua standby_ua

rusage time totalcputime
.endc

.end
