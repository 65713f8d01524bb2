* The cells of bench readwrite
* sram_array, extracted by Magic
* sram_clock_gen
* sram_sense_amp
