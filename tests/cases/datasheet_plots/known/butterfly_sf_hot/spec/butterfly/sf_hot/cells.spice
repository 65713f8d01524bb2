* The cells of bench butterfly
* sram_bitcell, extracted by Magic
.subckt sram_bitcell bl blb wl q qb vdd vss
.ends
