* sram64x4 sense column of one bit, for the sense benches

* Link from the array's edge to the precharge and mux, as in the macro's
* wire loads. The bitline metal along the array comes with the 16 extracted
* cells (about 0.47 fF a cell in the extraction of sram_bitcell).
.param bitline_wire=2f
* sae wire across the 16 columns, from the same wire loads
.param sae_wire=12f

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* read controls: precharge off, column 0 selected for reading, write mux and
* write driver idle as in a read of the macro
vpch pch_b 0 {vdd}
vwrite write 0 0
vcsel0 csel0 0 0
vcsel1 csel1 0 0
vcsel2 csel2 0 0
vcsel3 csel3 0 0
vcselb0 cselb0 0 0
vcselb1 cselb1 0 {vdd}
vcselb2 cselb2 0 {vdd}
vcselb3 cselb3 0 {vdd}
vwre wre 0 0
vwd wd 0 0

* precharge of the four pairs of one bit
xprecharge0 bl0 blb0 pch_b vdd sram_precharge
xprecharge1 bl1 blb1 pch_b vdd sram_precharge
xprecharge2 bl2 blb2 pch_b vdd sram_precharge
xprecharge3 bl3 blb3 pch_b vdd sram_precharge

* bitline wires
cbl0 bl0 vss {bitline_wire}
cbl1 bl1 vss {bitline_wire}
cbl2 bl2 vss {bitline_wire}
cbl3 bl3 vss {bitline_wire}
cblb0 blb0 vss {bitline_wire}
cblb1 blb1 vss {bitline_wire}
cblb2 blb2 vss {bitline_wire}
cblb3 blb3 vss {bitline_wire}

* cells of the selected column, word lines off
xcell0 bl0 blb0 vss q0 qb0 vdd vss sram_bitcell
xcell1 bl0 blb0 vss q1 qb1 vdd vss sram_bitcell
xcell2 bl0 blb0 vss q2 qb2 vdd vss sram_bitcell
xcell3 bl0 blb0 vss q3 qb3 vdd vss sram_bitcell
xcell4 bl0 blb0 vss q4 qb4 vdd vss sram_bitcell
xcell5 bl0 blb0 vss q5 qb5 vdd vss sram_bitcell
xcell6 bl0 blb0 vss q6 qb6 vdd vss sram_bitcell
xcell7 bl0 blb0 vss q7 qb7 vdd vss sram_bitcell
xcell8 bl0 blb0 vss q8 qb8 vdd vss sram_bitcell
xcell9 bl0 blb0 vss q9 qb9 vdd vss sram_bitcell
xcell10 bl0 blb0 vss q10 qb10 vdd vss sram_bitcell
xcell11 bl0 blb0 vss q11 qb11 vdd vss sram_bitcell
xcell12 bl0 blb0 vss q12 qb12 vdd vss sram_bitcell
xcell13 bl0 blb0 vss q13 qb13 vdd vss sram_bitcell
xcell14 bl0 blb0 vss q14 qb14 vdd vss sram_bitcell
xcell15 bl0 blb0 vss q15 qb15 vdd vss sram_bitcell

* hold half the cells at 0 and half at 1, so that their leakage pulls on both bitlines
.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd} v(q3)={vdd} v(qb3)=0
.ic v(q4)=0 v(qb4)={vdd} v(q5)={vdd} v(qb5)=0 v(q6)=0 v(qb6)={vdd} v(q7)={vdd} v(qb7)=0
.ic v(q8)=0 v(qb8)={vdd} v(q9)={vdd} v(qb9)=0 v(q10)=0 v(qb10)={vdd} v(q11)={vdd} v(qb11)=0
.ic v(q12)=0 v(qb12)={vdd} v(q13)={vdd} v(qb13)=0 v(q14)=0 v(qb14)={vdd} v(q15)={vdd} v(qb15)=0

* column mux, sense amplifier and output latch of the bit
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 csel0 csel1 csel2 csel3 cselb0 cselb1 cselb2 cselb3
+ wre wd sbl sblb vdd vss sram_colmux
xsense sbl sblb sae pch_b write out outb vdd vss sram_sense_amp
xlatch out outb sae dout vdd vss sram_output_latch
cdout dout vss 10f

* sense amplifiers of the other three bits, inputs precharged
xsense1 vdd vdd sae pch_b write out1 outb1 vdd vss sram_sense_amp
xlatch1 out1 outb1 sae dout1 vdd vss sram_output_latch
cdout1 dout1 vss 10f
xsense2 vdd vdd sae pch_b write out2 outb2 vdd vss sram_sense_amp
xlatch2 out2 outb2 sae dout2 vdd vss sram_output_latch
cdout2 dout2 vss 10f
xsense3 vdd vdd sae pch_b write out3 outb3 vdd vss sram_sense_amp
xlatch3 out3 outb3 sae dout3 vdd vss sram_output_latch
cdout3 dout3 vss 10f

* sense enable from the macro's driver, its input through 1 kOhm with a 200 ps edge
vsae sae_source 0 pwl(0 0 0.5n 0 0.7n {vdd})
rsae sae_source sae_in 1k
xsae_in sae_in sae_n vdd vss sram_inv
xsae sae_n sae vdd vss sram_sense_driver
csae sae vss {sae_wire}
