* sram64x4 March C- over eight words with one cell shorted high

.include ../spice/sram64x4.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* defect: q of row 1, column 9 shorted to the supply
* That cell holds bit 2 of word 5, and data 1 is q high. The short holds it
* at 1 through the first w0, so the r0 of the second element must fail.
Rshort xsram.xarray.q_1_9 vdd 100

* controller, bridges and test pins
.include march_cosim.spice

* inputs swing to the supply
.include inputs_fixed.spice

* pins, macro and output loads
.include harness.spice

* start every cell of the array at data 0
.include ../spice/sram_array_ic.spice

.end
