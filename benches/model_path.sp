* sram64x4 read path of one access for the model

.include ../spice/sram64x4.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* one read of address 41 (row 10, column position 1), clock edge at 5 ns
* The inputs are steady from the start, so the registers take them cleanly.
Vclk_in clk_in 0 PWL(0 0 4.9n 0 5.1n {vdd} 14.9n {vdd} 15.1n 0)
Vcen_in cen_in 0 0
Vwen_in wen_in 0 {vdd}
Vaddr0_in addr0_in 0 {vdd}
Vaddr1_in addr1_in 0 0
Vaddr2_in addr2_in 0 0
Vaddr3_in addr3_in 0 {vdd}
Vaddr4_in addr4_in 0 0
Vaddr5_in addr5_in 0 {vdd}
Vdin0_in din0_in 0 0
Vdin1_in din1_in 0 0
Vdin2_in din2_in 0 0
Vdin3_in din3_in 0 0

* pins, macro and output loads
.include harness.spice

* start the array at data 0, with 5 in address 41
.include model_path_ic.spice

.control
set num_threads=1
option klu
option trtol=1
save v(vdd) v(clk) v(xsram.wle) v(xsram.sae)
+ v(xsram.xcolumns.sbl0) v(xsram.xcolumns.sbl1) v(xsram.xcolumns.sbl2) v(xsram.xcolumns.sbl3)
+ v(xsram.xcolumns.sblb0) v(xsram.xcolumns.sblb1) v(xsram.xcolumns.sblb2) v(xsram.xcolumns.sblb3)
tran 0.5n 12n

* segments at half the supply
let half = v(vdd)[0] / 2
meas tran clk_edge WHEN v(clk)=$&half RISE=1
meas tran wle_edge WHEN v(xsram.wle)=$&half RISE=1
meas tran sae_edge WHEN v(xsram.sae)=$&half RISE=1
let clk_to_wle_ns = (wle_edge - clk_edge) * 1e9
let wle_to_sae_ns = (sae_edge - wle_edge) * 1e9
print clk_to_wle_ns wle_to_sae_ns

* split at sae, signed by the data: bits 0 and 2 hold 1, bits 1 and 3 hold 0
meas tran sbl0 FIND v(xsram.xcolumns.sbl0) AT=$&sae_edge
meas tran sbl1 FIND v(xsram.xcolumns.sbl1) AT=$&sae_edge
meas tran sbl2 FIND v(xsram.xcolumns.sbl2) AT=$&sae_edge
meas tran sbl3 FIND v(xsram.xcolumns.sbl3) AT=$&sae_edge
meas tran sblb0 FIND v(xsram.xcolumns.sblb0) AT=$&sae_edge
meas tran sblb1 FIND v(xsram.xcolumns.sblb1) AT=$&sae_edge
meas tran sblb2 FIND v(xsram.xcolumns.sblb2) AT=$&sae_edge
meas tran sblb3 FIND v(xsram.xcolumns.sblb3) AT=$&sae_edge
let split01 = min(sbl0 - sblb0, sblb1 - sbl1)
let split23 = min(sbl2 - sblb2, sblb3 - sbl3)
let split_mv = min(split01, split23) * 1000
print split_mv

rusage time totalcputime
.endc

.end
