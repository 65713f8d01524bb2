* sram64x4 row write disturb at 50 MHz

.include ../spice/sram64x4.spice
.include disturb.spice

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* inputs swing to the supply
.include inputs_fixed.spice

* pins, macro and output loads
.include harness.spice

* level at which the sense amplifiers start to evaluate
.include tail_on.spice

* start the array from the disturb background
.include disturb_ic.spice

.control
set num_threads=1
option klu
* device bypass, since the rows count words only
option bypass=1
* Tighten the truncation-error test. At the default, with bypass and inputs
* at the falling edge, this deck read one word wrong at ss_cold and moved the
* latch split by up to 430 mV, so its words-only rows still need trtol=1.
option trtol=1
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(xsram.sae) v(xsram.pch_b)
+ v(xsram.xcolumns.sbl0) v(xsram.xcolumns.sbl1) v(xsram.xcolumns.sbl2) v(xsram.xcolumns.sbl3)
+ v(xsram.xcolumns.sblb0) v(xsram.xcolumns.sblb1) v(xsram.xcolumns.sblb2) v(xsram.xcolumns.sblb3)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
+ v(xsram.xcolumns.xsense0.latch) v(xsram.xcolumns.xsense1.latch) v(xsram.xcolumns.xsense2.latch) v(xsram.xcolumns.xsense3.latch)
+ v(xsram.xcolumns.xsense0.latchb) v(xsram.xcolumns.xsense1.latchb) v(xsram.xcolumns.xsense2.latchb) v(xsram.xcolumns.xsense3.latchb)
+ v(tail_gate) i(vtail_drain)

* run the 30 cycles
* The step is coarse on purpose; breakpoints and the truncation error place the edges.
tran 0.5n 620n

* write the vectors for the post script
set wr_singlescale
set wr_vecnames
* 12 digits keep apart the steps of a few fs that follow each breakpoint
option numdgt=12
let tail_current = -i(vtail_drain)
wrdata disturb.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(xsram.sae) v(xsram.pch_b)
+ v(xsram.xcolumns.sbl0) v(xsram.xcolumns.sbl1) v(xsram.xcolumns.sbl2) v(xsram.xcolumns.sbl3)
+ v(xsram.xcolumns.sblb0) v(xsram.xcolumns.sblb1) v(xsram.xcolumns.sblb2) v(xsram.xcolumns.sblb3)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)
+ v(xsram.xcolumns.xsense0.latch) v(xsram.xcolumns.xsense1.latch) v(xsram.xcolumns.xsense2.latch) v(xsram.xcolumns.xsense3.latch)
+ v(xsram.xcolumns.xsense0.latchb) v(xsram.xcolumns.xsense1.latchb) v(xsram.xcolumns.xsense2.latchb) v(xsram.xcolumns.xsense3.latchb)
+ v(tail_gate) tail_current

* report the CPU time for CI
rusage time totalcputime totiter traniter accept rejected
.endc

.end
