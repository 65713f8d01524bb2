* sram64x4 row write disturb under supply droop at every word-line rise

.include ../spice/sram64x4.spice
.include disturb.spice

* supply with a droop of 180 mV and 1 ns edges at every rising clock edge, through 10 ohms
Vsupply supply 0 PULSE({vdd} {vdd-0.18} 19.5n 1n 1n 3.25n 20n)
Rsupply supply vdd 10

* The floor lasts from 0.5 ns to 3.75 ns after each clock edge. In the
* schematic runs of the droop bench at ff_hot and ss_cold, with the inputs
* on the drooped rail, every word line rose from 10% of the supply to 90% of
* the drooped supply between 0.93 ns (ff_hot) and 2.73 ns (ss_cold) after its
* edge, so each rise sits wholly on the floor.
Vss vss 0 0

* The inputs swing to the drooped rail, since the logic that drives them
* shares it, ahead of the macro's own 10 ohms.
Vinput_high input_high supply 0
.include inputs_rail.spice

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
* The polynomial input sources of this deck keep ngspice's steps short
* enough at the default tolerances: the checkerboard driven by them, with
* inputs changing twice a cycle, put the sense point within 10 ps of a run at
* reltol=1e-5 with a 50 ps step at ss_cold, where plain sources put it 50 to
* 64 ps late. With bypass and inputs changing once a cycle, no sense point
* moved by more than 20 ps from that setting.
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
