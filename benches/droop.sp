* sram64x4 checkerboard under supply droop at every word-line rise

.include ../spice/sram64x4.spice
.include checkerboard.spice

* supply with a droop of 180 mV and 1 ns edges at every rising clock edge, through 10 ohms
Vsupply supply 0 PULSE({vdd} {vdd-0.18} 20n 1n 1n 2n 20n)
Rsupply supply vdd 10

* The floor lasts from 1 ns to 3 ns after each edge, which holds every word-line
* rise of the five corners.
Vss vss 0 0

* pins through the source impedance
Rclk clk_in clk 1k
Rcen cen_in cen 1k
Rwen wen_in wen 1k
Raddr0 addr0_in addr0 1k
Raddr1 addr1_in addr1 1k
Raddr2 addr2_in addr2 1k
Raddr3 addr3_in addr3 1k
Raddr4 addr4_in addr4 1k
Raddr5 addr5_in addr5 1k
Rdin0 din0_in din0 1k
Rdin1 din1_in din1 1k
Rdin2 din2_in din2 1k
Rdin3 din3_in din3 1k

Xsram clk cen wen addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ dout0 dout1 dout2 dout3 vdd vss sram64x4

* output loads
Cdout0 dout0 vss 10f
Cdout1 dout1 vss 10f
Cdout2 dout2 vss 10f
Cdout3 dout3 vss 10f

.control
set num_threads=1
option klu
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(xsram.sae)
+ v(xsram.xcolumns.sbl0) v(xsram.xcolumns.sbl1) v(xsram.xcolumns.sbl2) v(xsram.xcolumns.sbl3)
+ v(xsram.xcolumns.sblb0) v(xsram.xcolumns.sblb1) v(xsram.xcolumns.sblb2) v(xsram.xcolumns.sblb3)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)

* run the 64 cycles
* The step is coarse on purpose; breakpoints and the truncation error place the edges.
tran 0.5n 1300n

* write the vectors for the post script
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata readwrite.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(xsram.sae)
+ v(xsram.xcolumns.sbl0) v(xsram.xcolumns.sbl1) v(xsram.xcolumns.sbl2) v(xsram.xcolumns.sbl3)
+ v(xsram.xcolumns.sblb0) v(xsram.xcolumns.sblb1) v(xsram.xcolumns.sblb2) v(xsram.xcolumns.sblb3)
+ v(xsram.wl0) v(xsram.wl1) v(xsram.wl2) v(xsram.wl3) v(xsram.wl4) v(xsram.wl5) v(xsram.wl6) v(xsram.wl7)
+ v(xsram.wl8) v(xsram.wl9) v(xsram.wl10) v(xsram.wl11) v(xsram.wl12) v(xsram.wl13) v(xsram.wl14) v(xsram.wl15)

* report the CPU time for CI
rusage time totalcputime
.endc

.end
