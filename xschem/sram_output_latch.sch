v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=out}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=outb}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=sae}
C {opin.sym} -300 -140 0 0 {name=p4 lab=dout}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
T {set and reset gates, open only while sae is high} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=out}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=set_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=sae}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=set_n}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M3 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 120 120 0 0 {name=l9 lab=set_n}
C {lab_pin.sym} 80 150 0 0 {name=l10 lab=out}
C {lab_pin.sym} 120 180 0 0 {name=l11 lab=mid_set}
C {lab_pin.sym} 120 150 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=M4 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 120 220 0 0 {name=l13 lab=mid_set}
C {lab_pin.sym} 80 250 0 0 {name=l14 lab=sae}
C {lab_pin.sym} 120 280 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 250 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=reset_n}
C {lab_pin.sym} 520 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M6 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=sae}
C {lab_pin.sym} 720 30 0 0 {name=l23 lab=reset_n}
C {lab_pin.sym} 720 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M7 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 120 0 0 {name=l25 lab=reset_n}
C {lab_pin.sym} 580 150 0 0 {name=l26 lab=outb}
C {lab_pin.sym} 620 180 0 0 {name=l27 lab=mid_reset}
C {lab_pin.sym} 620 150 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 220 0 0 {name=l29 lab=mid_reset}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=sae}
C {lab_pin.sym} 620 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l32 lab=vss}
T {M1-M8 the sense outputs also move in a write, so set and reset are gated by sae} 0 320 0 0 0.2 0.2 {}
T {NAND set-reset latch} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M9 L=0.25 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=set_n}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=q}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M10 L=0.25 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 220 470 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 220 530 0 0 {name=l39 lab=q}
C {lab_pin.sym} 220 500 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 650 0 0 {name=M11 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 120 620 0 0 {name=l41 lab=q}
C {lab_pin.sym} 80 650 0 0 {name=l42 lab=set_n}
C {lab_pin.sym} 120 680 0 0 {name=l43 lab=mid_q}
C {lab_pin.sym} 120 650 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 750 0 0 {name=M12 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 120 720 0 0 {name=l45 lab=mid_q}
C {lab_pin.sym} 80 750 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 120 780 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 120 750 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=M13 L=0.25 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 520 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l50 lab=reset_n}
C {lab_pin.sym} 520 530 0 0 {name=l51 lab=qb}
C {lab_pin.sym} 520 500 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M14 L=0.25 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 720 470 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l54 lab=q}
C {lab_pin.sym} 720 530 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 720 500 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=M15 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 620 0 0 {name=l57 lab=qb}
C {lab_pin.sym} 580 650 0 0 {name=l58 lab=reset_n}
C {lab_pin.sym} 620 680 0 0 {name=l59 lab=mid_qb}
C {lab_pin.sym} 620 650 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M16 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 720 0 0 {name=l61 lab=mid_qb}
C {lab_pin.sym} 580 750 0 0 {name=l62 lab=q}
C {lab_pin.sym} 620 780 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 750 0 0 {name=l64 lab=vss}
T {M9-M16 PMOS at L=0.25 because one pair sits off across vdd in standby (53 nA/um at L=0.15, ff_hot). M9 and M13 are wider, being in the read path.} 0 820 0 0 0.2 0.2 {}
T {output driver} 1000 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M17 L=0.25 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1020 530 0 0 {name=l67 lab=dout}
C {lab_pin.sym} 1020 500 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 650 0 0 {name=M18 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 620 0 0 {name=l69 lab=dout}
C {lab_pin.sym} 980 650 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 1020 680 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 650 0 0 {name=l72 lab=vss}
T {M17 M18 drive dout into 10 fF, PMOS at L=0.25 for standby leakage} 980 710 0 0 0.2 0.2 {}
