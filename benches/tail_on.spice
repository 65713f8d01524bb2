* sram64x4 sense amplifier tail probe

* An nfet_01v8 of the tail's size (M7 of sram_sense_amp, 4/0.15) with its
* drain at the supply. Its gate ramps from 0.3 V to 0.9 V while the macro
* idles before the first clock edge, and the post script takes the gate
* voltage at which it draws 100 nA a square as the level of sae at which the
* sense amplifier starts to evaluate.
Vtail_drain tail_drain 0 {vdd}
Vtail_gate tail_gate 0 PWL(0 0.3 18n 0.9)
Xtail_probe tail_drain tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0
