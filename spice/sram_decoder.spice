* sram64x4 row decoder

.subckt sram_decoder ra2 ra3 ra4 ra5 wle dwle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 dwl read vdd vss

* predecode ra3:ra2 and ra5:ra4
xlow ra2 ra3 low0 low1 low2 low3 vdd vss sram_predecoder
xhigh ra4 ra5 high0 high1 high2 high3 vdd vss sram_predecoder

* gate the low lines with wle
* wle reaches four gates instead of sixteen row drivers, and only one low line
* pulses in a cycle. The high lines settle before wle rises.
xgate0 low0 wle lowg0_n vdd vss sram_nand2
xgate1 low1 wle lowg1_n vdd vss sram_nand2
xgate2 low2 wle lowg2_n vdd vss sram_nand2
xgate3 low3 wle lowg3_n vdd vss sram_nand2
xlowg0 lowg0_n lowg0 vdd vss sram_inv
xlowg1 lowg1_n lowg1 vdd vss sram_inv
xlowg2 lowg2_n lowg2 vdd vss sram_inv
xlowg3 lowg3_n lowg3 vdd vss sram_inv

* row drivers, row r = 4*high + low
xrow0 lowg0 high0 wl0 vdd vss sram_row_driver
xrow1 lowg1 high0 wl1 vdd vss sram_row_driver
xrow2 lowg2 high0 wl2 vdd vss sram_row_driver
xrow3 lowg3 high0 wl3 vdd vss sram_row_driver
xrow4 lowg0 high1 wl4 vdd vss sram_row_driver
xrow5 lowg1 high1 wl5 vdd vss sram_row_driver
xrow6 lowg2 high1 wl6 vdd vss sram_row_driver
xrow7 lowg3 high1 wl7 vdd vss sram_row_driver
xrow8 lowg0 high2 wl8 vdd vss sram_row_driver
xrow9 lowg1 high2 wl9 vdd vss sram_row_driver
xrow10 lowg2 high2 wl10 vdd vss sram_row_driver
xrow11 lowg3 high2 wl11 vdd vss sram_row_driver
xrow12 lowg0 high3 wl12 vdd vss sram_row_driver
xrow13 lowg1 high3 wl13 vdd vss sram_row_driver
xrow14 lowg2 high3 wl14 vdd vss sram_row_driver
xrow15 lowg3 high3 wl15 vdd vss sram_row_driver

* dummy word line
* The same driver as a row, enabled by dwle, which runs ahead of wle by about the
* delay from the replica bitline to sae, so that sae fires soon after the real
* word line has risen. It rises in reads only: a write senses nothing, and the
* dummy row and replica bitline would cost about 5 uA at tt.
xdummy dwle read dwl vdd vss sram_row_driver

* estimated wire loads of the predecode lines
* Each line runs along the 16 rows of the drivers, about 46 um of metal 1.
Clowg0 lowg0 vss 7f
Clowg1 lowg1 vss 7f
Clowg2 lowg2 vss 7f
Clowg3 lowg3 vss 7f
Chigh0 high0 vss 7f
Chigh1 high1 vss 7f
Chigh2 high2 vss 7f
Chigh3 high3 vss 7f

.ends sram_decoder
