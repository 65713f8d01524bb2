* off current of single nfet_01v8 and pfet_01v8 devices at ff_hot
* Not a sign-off bench: `make off_current` runs it, to record the off
* currents that the sizing comments quote. Each device has its gate at its
* source and 1.98 V across it at 85 C; the current includes the drain
* junction. Junctions are strips 0.29 um long, as in the leaf cells.

* kit at the ff corner, written into build/ by make, which runs the deck there
.include kit_ff.spice
.temp 85

Vdd dd 0 1.98

* pfet: drain at 0 V, gate, source and body at the supply
* nfet: drain at the supply, gate, source and body at 0 V
V1 dd s1 0
X1 0 dd s1 dd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
V2 dd s2 0
X2 0 dd s2 dd sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
V3 dd s3 0
X3 0 dd s3 dd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
V4 dd s4 0
X4 0 dd s4 dd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
V5 dd s5 0
X5 0 dd s5 dd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
V6 dd s6 0
X6 0 dd s6 dd sky130_fd_pr__pfet_01v8 W=1.0 L=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
V7 dd s7 0
X7 0 dd s7 dd sky130_fd_pr__pfet_01v8 W=1.0 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
V8 dd d8 0
X8 d8 0 0 0 sky130_fd_pr__nfet_01v8 W=0.8 L=0.25 ad=0.232 as=0.232 pd=2.18 ps=2.18
V9 dd d9 0
X9 d9 0 0 0 sky130_fd_pr__nfet_01v8 W=2.0 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
V10 dd d10 0
X10 d10 0 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
* each figure is named by device, width and length, in pA
let pfet_w0p42_l0p15_pa = i(V1) * 1e12
let pfet_w0p42_l0p18_pa = i(V2) * 1e12
let pfet_w0p42_l0p25_pa = i(V3) * 1e12
let pfet_w0p42_l0p5_pa = i(V4) * 1e12
let pfet_w1p0_l0p15_pa = i(V5) * 1e12
let pfet_w1p0_l0p18_pa = i(V6) * 1e12
let pfet_w1p0_l0p25_pa = i(V7) * 1e12
let nfet_w0p8_l0p25_pa = i(V8) * 1e12
let nfet_w2p0_l0p25_pa = i(V9) * 1e12
let nfet_w1p0_l0p15_pa = i(V10) * 1e12
print pfet_w0p42_l0p15_pa pfet_w0p42_l0p18_pa pfet_w0p42_l0p25_pa pfet_w0p42_l0p5_pa pfet_w1p0_l0p15_pa pfet_w1p0_l0p18_pa pfet_w1p0_l0p25_pa nfet_w0p8_l0p25_pa nfet_w2p0_l0p25_pa nfet_w1p0_l0p15_pa
.endc

.end
