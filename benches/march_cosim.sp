* sram64x4 March C- over eight words, controller in d_cosim

.include ../spice/sram64x4.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* controller, bridges and test pins
.include march_cosim.spice

* inputs swing to the supply
.include inputs_fixed.spice

* pins, macro and output loads
.include harness.spice

* start every cell of the array at data 0
.include ../spice/sram_array_ic.spice

.end
