* sram64x4 sense enable to data out for the model

.include ../spice/sram_control.spice

* split of the sense inputs at sae in the whole-macro read, in mV, and the bit read (0 or 1)
.param split_mv=100
.param bit_value=1

* precharge, column of 16 cells, mux, sense amplifiers, output latches and
* sae driver of one bit, with their wire loads
.include sense_column.spice

* the output latch starts at the other level, so that dout moves
.ic v(xlatch.q)={vdd * (1 - bit_value)} v(xlatch.qb)={vdd * bit_value}
.ic v(xlatch1.q)=0 v(xlatch1.qb)={vdd}
.ic v(xlatch2.q)=0 v(xlatch2.qb)={vdd}
.ic v(xlatch3.q)=0 v(xlatch3.qb)={vdd}

* the selected pair split as at sae, the low side set by the bit read
.ic v(bl0)={vdd - (1 - bit_value) * split_mv * 1m} v(blb0)={vdd - bit_value * split_mv * 1m}
.ic v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}

.control
set num_threads=1

* read a 1, then a 0
alterparam bit_value = 1
reset
tran 10p 5n
let half = v(vdd)[0] / 2
meas tran sae_rise WHEN v(sae)=$&half RISE=1
meas tran dout_rise WHEN v(dout)=$&half RISE=1
let sae_to_dout_rise_ns = (dout_rise - sae_rise) * 1e9
print sae_to_dout_rise_ns
destroy all

alterparam bit_value = 0
reset
tran 10p 5n
let half = v(vdd)[0] / 2
meas tran sae_edge WHEN v(sae)=$&half RISE=1
meas tran dout_fall WHEN v(dout)=$&half FALL=1
let sae_to_dout_fall_ns = (dout_fall - sae_edge) * 1e9
print sae_to_dout_fall_ns

rusage time totalcputime
.endc

.end
