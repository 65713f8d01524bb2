* sram64x4 timing control

* sense enable driver
* One subcircuit, so that the offset bench drives its sense amplifier from
* the same stage as the macro. Five inverters in parallel drive four sense
* amplifiers, four output latches and the line across the columns: 72 fF,
* from the charge that the driver gives sae in a rising edge of the offset
* bench at tt.
.subckt sram_sense_driver sae_n sae vdd vss
xsae0 sae_n sae vdd vss sram_inv
xsae1 sae_n sae vdd vss sram_inv
xsae2 sae_n sae vdd vss sram_inv
xsae3 sae_n sae vdd vss sram_inv
xsae4 sae_n sae vdd vss sram_inv
.ends sram_sense_driver

.subckt sram_control clk cen wen addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ dwl rbl pch_b wle wre sae csel0 csel1 csel2 csel3 cselb0 cselb1 cselb2 cselb3
+ ra2 ra3 ra4 ra5 wd0 wd1 wd2 wd3 dwle read write vdd vss

* clock, precharge, word-line enable and dummy word-line enable
xclock clk cen_q dwl sae_n clk_reg clk_n pch_b wle dwle vdd vss sram_clock_gen

* input registers
* Every register takes both clock phases from the clock generator.
xcen cen clk_n clk_reg cen_q vdd vss sram_dff
xwen wen clk_n clk_reg read vdd vss sram_dff
xaddr0 addr0 clk_n clk_reg ra0 vdd vss sram_dff
xaddr1 addr1 clk_n clk_reg ra1 vdd vss sram_dff
xaddr2 addr2 clk_n clk_reg ra2 vdd vss sram_dff
xaddr3 addr3 clk_n clk_reg ra3 vdd vss sram_dff
xaddr4 addr4 clk_n clk_reg ra4 vdd vss sram_dff
xaddr5 addr5 clk_n clk_reg ra5 vdd vss sram_dff
xdin0 din0 clk_n clk_reg wd0 vdd vss sram_dff
xdin1 din1 clk_n clk_reg wd1 vdd vss sram_dff
xdin2 din2 clk_n clk_reg wd2 vdd vss sram_dff
xdin3 din3 clk_n clk_reg wd3 vdd vss sram_dff

* start disabled, reading, at address 0 with data 0
* These cards start the simulation in a disabled cycle, so that no node rests
* at its metastable point and pch_b is low from the first instant. On silicon
* the registers power up at random and hold that state until the first rising
* edge of clk.
.ic v(xcen.m1)={vdd} v(xcen.m2)=0 v(xcen.m1_fb)={vdd} v(xcen.s1)=0 v(xcen.s1_fb)=0 v(cen_q)={vdd}
.ic v(xwen.m1)={vdd} v(xwen.m2)=0 v(xwen.m1_fb)={vdd} v(xwen.s1)=0 v(xwen.s1_fb)=0 v(read)={vdd}
.ic v(xaddr0.m1)=0 v(xaddr0.m2)={vdd} v(xaddr0.m1_fb)=0 v(xaddr0.s1)={vdd} v(xaddr0.s1_fb)={vdd} v(ra0)=0
.ic v(xaddr1.m1)=0 v(xaddr1.m2)={vdd} v(xaddr1.m1_fb)=0 v(xaddr1.s1)={vdd} v(xaddr1.s1_fb)={vdd} v(ra1)=0
.ic v(xaddr2.m1)=0 v(xaddr2.m2)={vdd} v(xaddr2.m1_fb)=0 v(xaddr2.s1)={vdd} v(xaddr2.s1_fb)={vdd} v(ra2)=0
.ic v(xaddr3.m1)=0 v(xaddr3.m2)={vdd} v(xaddr3.m1_fb)=0 v(xaddr3.s1)={vdd} v(xaddr3.s1_fb)={vdd} v(ra3)=0
.ic v(xaddr4.m1)=0 v(xaddr4.m2)={vdd} v(xaddr4.m1_fb)=0 v(xaddr4.s1)={vdd} v(xaddr4.s1_fb)={vdd} v(ra4)=0
.ic v(xaddr5.m1)=0 v(xaddr5.m2)={vdd} v(xaddr5.m1_fb)=0 v(xaddr5.s1)={vdd} v(xaddr5.s1_fb)={vdd} v(ra5)=0
.ic v(xdin0.m1)=0 v(xdin0.m2)={vdd} v(xdin0.m1_fb)=0 v(xdin0.s1)={vdd} v(xdin0.s1_fb)={vdd} v(wd0)=0
.ic v(xdin1.m1)=0 v(xdin1.m2)={vdd} v(xdin1.m1_fb)=0 v(xdin1.s1)={vdd} v(xdin1.s1_fb)={vdd} v(wd1)=0
.ic v(xdin2.m1)=0 v(xdin2.m2)={vdd} v(xdin2.m1_fb)=0 v(xdin2.s1)={vdd} v(xdin2.s1_fb)={vdd} v(wd2)=0
.ic v(xdin3.m1)=0 v(xdin3.m2)={vdd} v(xdin3.m1_fb)=0 v(xdin3.s1)={vdd} v(xdin3.s1_fb)={vdd} v(wd3)=0

* write enable
xwrite read write vdd vss sram_inv
xwre_n wle write wre_n vdd vss sram_nand2
xwre wre_n wre vdd vss sram_inv

* column selects
* The read mux (cselb, active low) opens with dwle, ahead of the word line, so
* that the sense nodes follow the bitlines from the start of a read. The write
* mux (csel) opens only in writes: in a read it would tie the falling bitline
* to the write bus.
xra0_n ra0 ra0_n vdd vss sram_inv
xra1_n ra1 ra1_n vdd vss sram_inv
xcol0 dwle ra1_n ra0_n col0_n vdd vss sram_nand3
xcol1 dwle ra1_n ra0 col1_n vdd vss sram_nand3
xcol2 dwle ra1 ra0_n col2_n vdd vss sram_nand3
xcol3 dwle ra1 ra0 col3_n vdd vss sram_nand3
xcolsel0 col0_n colsel0 vdd vss sram_inv
xcolsel1 col1_n colsel1 vdd vss sram_inv
xcolsel2 col2_n colsel2 vdd vss sram_inv
xcolsel3 col3_n colsel3 vdd vss sram_inv
xcselb0 colsel0 cselb0 vdd vss sram_inv
xcselb1 colsel1 cselb1 vdd vss sram_inv
xcselb2 colsel2 cselb2 vdd vss sram_inv
xcselb3 colsel3 cselb3 vdd vss sram_inv
xwsel0 colsel0 write wsel0_n vdd vss sram_nand2
xwsel1 colsel1 write wsel1_n vdd vss sram_nand2
xwsel2 colsel2 write wsel2_n vdd vss sram_nand2
xwsel3 colsel3 write wsel3_n vdd vss sram_nand2
xcsel0 wsel0_n csel0 vdd vss sram_inv
xcsel1 wsel1_n csel1 vdd vss sram_inv
xcsel2 wsel2_n csel2 vdd vss sram_inv
xcsel3 wsel3_n csel3 vdd vss sram_inv

* replica bitline and sense enable
* In a read, dwl discharges the replica bitline, and sae rises once rbl has
* fallen past the detector's switching point. sae ends the read word line
* through wle. dwl stays high until the delayed clock falls, so rbl and sae
* stay put for the rest of the high phase; sae falls once precharge has
* restored rbl in the low phase. Three NANDs in parallel drive the five
* inverters of the sae driver.
xreplica pch_b rbl det vdd vss sram_replica_detector
xsae_n0 det read sae_n vdd vss sram_nand2
xsae_n1 det read sae_n vdd vss sram_nand2
xsae_n2 det read sae_n vdd vss sram_nand2
xsae sae_n sae vdd vss sram_sense_driver

* estimated wire loads
* The two clock phases run past the twelve registers, about 60 um each, and
* dwle runs to the dummy row driver at the top of the decoder and to the
* column select gates, about 50 um.
Cclk_n clk_n vss 9f
Cclk_reg clk_reg vss 9f
Cdwle dwle vss 8f

.ends sram_control
