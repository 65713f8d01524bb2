v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=bl0}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=bl1}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=bl2}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=bl3}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=blb0}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=blb1}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=blb2}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=blb3}
C {ipin.sym} -300 -140 0 0 {name=p9 lab=csel0}
C {ipin.sym} -300 -120 0 0 {name=p10 lab=csel1}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=csel2}
C {ipin.sym} -300 -80 0 0 {name=p12 lab=csel3}
C {ipin.sym} -300 -60 0 0 {name=p13 lab=cselb0}
C {ipin.sym} -300 -40 0 0 {name=p14 lab=cselb1}
C {ipin.sym} -300 -20 0 0 {name=p15 lab=cselb2}
C {ipin.sym} -300 0 0 0 {name=p16 lab=cselb3}
C {ipin.sym} -300 20 0 0 {name=p17 lab=wre}
C {ipin.sym} -300 40 0 0 {name=p18 lab=wd}
C {iopin.sym} -300 60 0 0 {name=p19 lab=sbl}
C {iopin.sym} -300 80 0 0 {name=p20 lab=sblb}
C {iopin.sym} -300 100 0 0 {name=p21 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p22 lab=vss}
T {read mux} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bl0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cselb0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sbl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=bl1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=cselb1}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=sbl}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=bl2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=cselb2}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=sbl}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=bl3}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=cselb3}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=sbl}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=blb0}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=cselb0}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=sblb}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=blb1}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=cselb1}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=sblb}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M7 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=blb2}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=cselb2}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=sblb}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=M8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=blb3}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=cselb3}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=sblb}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vdd}
T {M1-M8 pass the split near vdd to sbl/sblb. At 2 um the sense nodes and the latch behind
them track a bitline that falls at about 7 V/ns at tt; at 1 um they lagged it by hundreds of mV.} 0 260 0 0 0.2 0.2 {}
T {write mux} 0 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=bl0}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=csel0}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=wbl}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M10 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=bl1}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=csel1}
C {lab_pin.sym} 320 430 0 0 {name=l39 lab=wbl}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M11 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=bl2}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=csel2}
C {lab_pin.sym} 620 430 0 0 {name=l43 lab=wbl}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M12 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=bl3}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=csel3}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=wbl}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=blb0}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=csel0}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=wblb}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M14 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 320 570 0 0 {name=l53 lab=blb1}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=csel1}
C {lab_pin.sym} 320 630 0 0 {name=l55 lab=wblb}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M15 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=blb2}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=csel2}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=wblb}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M16 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=blb3}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=csel3}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=wblb}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=vss}
T {M9-M16 with the driver stack take a 30 fF bitline below 0.1 V 0.4 ns after wre at ss_cold} 0 660 0 0 0.2 0.2 {}
T {write driver and write bus restore} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=csel0}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=restore_bl1}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M18 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 850 0 0 {name=l69 lab=restore_bl1}
C {lab_pin.sym} -20 880 0 0 {name=l70 lab=csel1}
C {lab_pin.sym} 20 910 0 0 {name=l71 lab=restore_bl2}
C {lab_pin.sym} 20 880 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M27 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 930 0 0 {name=l105 lab=restore_bl2}
C {lab_pin.sym} -20 960 0 0 {name=l106 lab=csel2}
C {lab_pin.sym} 20 990 0 0 {name=l107 lab=restore_bl3}
C {lab_pin.sym} 20 960 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=M28 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1010 0 0 {name=l109 lab=restore_bl3}
C {lab_pin.sym} -20 1040 0 0 {name=l110 lab=csel3}
C {lab_pin.sym} 20 1070 0 0 {name=l111 lab=wbl}
C {lab_pin.sym} 20 1040 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M21 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l82 lab=csel0}
C {lab_pin.sym} 620 830 0 0 {name=l83 lab=restore_blb1}
C {lab_pin.sym} 620 800 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 880 0 0 {name=M22 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 850 0 0 {name=l85 lab=restore_blb1}
C {lab_pin.sym} 580 880 0 0 {name=l86 lab=csel1}
C {lab_pin.sym} 620 910 0 0 {name=l87 lab=restore_blb2}
C {lab_pin.sym} 620 880 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=M29 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 930 0 0 {name=l113 lab=restore_blb2}
C {lab_pin.sym} 580 960 0 0 {name=l114 lab=csel2}
C {lab_pin.sym} 620 990 0 0 {name=l115 lab=restore_blb3}
C {lab_pin.sym} 620 960 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=M30 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 1010 0 0 {name=l117 lab=restore_blb3}
C {lab_pin.sym} 580 1040 0 0 {name=l118 lab=csel3}
C {lab_pin.sym} 620 1070 0 0 {name=l119 lab=wblb}
C {lab_pin.sym} 620 1040 0 0 {name=l120 lab=vdd}
T {M17-M30 stacks restore the write bus only while no column is selected. A pull-up that stays on in a read clamps the low bitline and draws the cell current for the whole high phase.} 0 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M19 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 1170 0 0 {name=l73 lab=wbl}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=wre}
C {lab_pin.sym} 20 1230 0 0 {name=l75 lab=mid_bl}
C {lab_pin.sym} 20 1200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M20 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 320 1170 0 0 {name=l77 lab=mid_bl}
C {lab_pin.sym} 280 1200 0 0 {name=l78 lab=wdb}
C {lab_pin.sym} 320 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M23 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 620 1170 0 0 {name=l89 lab=wblb}
C {lab_pin.sym} 580 1200 0 0 {name=l90 lab=wre}
C {lab_pin.sym} 620 1230 0 0 {name=l91 lab=mid_blb}
C {lab_pin.sym} 620 1200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M24 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1170 0 0 {name=l93 lab=mid_blb}
C {lab_pin.sym} 880 1200 0 0 {name=l94 lab=wd}
C {lab_pin.sym} 920 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l96 lab=vss}
T {M19-M24 3 um stack holds the bitline at 0 V against the cell pull-up} 0 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M25 L=0.25 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l98 lab=wd}
C {lab_pin.sym} 1220 830 0 0 {name=l99 lab=wdb}
C {lab_pin.sym} 1220 800 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M26 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 970 0 0 {name=l101 lab=wdb}
C {lab_pin.sym} 1180 1000 0 0 {name=l102 lab=wd}
C {lab_pin.sym} 1220 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l104 lab=vss}
T {data inverter, PMOS at L=0.25 for standby leakage} 1180 1060 0 0 0.2 0.2 {}
T {high-side hold} 1200 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M31 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l122 lab=wre}
C {lab_pin.sym} 1220 1230 0 0 {name=l123 lab=wreb}
C {lab_pin.sym} 1220 1200 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M32 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 1270 0 0 {name=l125 lab=wreb}
C {lab_pin.sym} 1180 1300 0 0 {name=l126 lab=wre}
C {lab_pin.sym} 1220 1330 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M33 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l130 lab=wdb}
C {lab_pin.sym} 1520 1230 0 0 {name=l131 lab=hold_bl}
C {lab_pin.sym} 1520 1200 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=M34 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1270 0 0 {name=l133 lab=hold_bl}
C {lab_pin.sym} 1480 1300 0 0 {name=l134 lab=wreb}
C {lab_pin.sym} 1520 1330 0 0 {name=l135 lab=sbl}
C {lab_pin.sym} 1520 1300 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M35 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l138 lab=wd}
C {lab_pin.sym} 1820 1230 0 0 {name=l139 lab=hold_blb}
C {lab_pin.sym} 1820 1200 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M36 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1270 0 0 {name=l141 lab=hold_blb}
C {lab_pin.sym} 1780 1300 0 0 {name=l142 lab=wreb}
C {lab_pin.sym} 1820 1330 0 0 {name=l143 lab=sblb}
C {lab_pin.sym} 1820 1300 0 0 {name=l144 lab=vdd}
T {M33-M36 pull the high bitline back to vdd through the read mux in a write. The cell drags it to 0.6 V before it flips, and without them it stayed near 0.85 V for the rest of the cycle at ss_cold.} 1480 1360 0 0 0.2 0.2 {}
T {The data gates M33 M35 sit at the supply and the wre gates M34 M36 at the sense nodes. The data
register also switches in reads, and with the data gates at the sense nodes each change of wd kicked
sbl and sblb apart by up to 74 mV just before precharge let go (ff_hot).} 1480 1420 0 0 0.2 0.2 {}
