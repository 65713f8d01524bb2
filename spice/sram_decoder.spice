* sram64x4 row decoder

.subckt sram_decoder ra2 ra3 ra4 ra5 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 dwl vdd vss

* predecode ra3:ra2 and ra5:ra4
xlow ra2 ra3 low0 low1 low2 low3 vdd vss sram_predecoder
xhigh ra4 ra5 high0 high1 high2 high3 vdd vss sram_predecoder

* row drivers, row r = 4*high + low
xrow0 low0 high0 wle wl0 vdd vss sram_row_driver
xrow1 low1 high0 wle wl1 vdd vss sram_row_driver
xrow2 low2 high0 wle wl2 vdd vss sram_row_driver
xrow3 low3 high0 wle wl3 vdd vss sram_row_driver
xrow4 low0 high1 wle wl4 vdd vss sram_row_driver
xrow5 low1 high1 wle wl5 vdd vss sram_row_driver
xrow6 low2 high1 wle wl6 vdd vss sram_row_driver
xrow7 low3 high1 wle wl7 vdd vss sram_row_driver
xrow8 low0 high2 wle wl8 vdd vss sram_row_driver
xrow9 low1 high2 wle wl9 vdd vss sram_row_driver
xrow10 low2 high2 wle wl10 vdd vss sram_row_driver
xrow11 low3 high2 wle wl11 vdd vss sram_row_driver
xrow12 low0 high3 wle wl12 vdd vss sram_row_driver
xrow13 low1 high3 wle wl13 vdd vss sram_row_driver
xrow14 low2 high3 wle wl14 vdd vss sram_row_driver
xrow15 low3 high3 wle wl15 vdd vss sram_row_driver

* dummy word line
* Its predecode inputs are tied high so that it rises with wle in every
* enabled cycle through the same NAND stack and inverter as a real row.
xdummy vdd vdd wle dwl vdd vss sram_row_driver

.ends sram_decoder
