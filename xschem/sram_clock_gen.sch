v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} -700 -1000 0 0 0.4 0.4 {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=clk}
C {ipin.sym} -700 -280 0 0 {name=p2 lab=cen_q}
C {ipin.sym} -700 70 0 0 {name=p3 lab=dwl}
C {ipin.sym} -700 460 0 0 {name=p4 lab=sae_n}
C {opin.sym} 1500 -760 0 0 {name=p5 lab=clk_reg}
C {opin.sym} 1500 -820 0 0 {name=p11 lab=clk_n}
C {opin.sym} 1500 -100 0 0 {name=p6 lab=pch_b}
C {opin.sym} 1500 300 0 0 {name=p7 lab=wle}
C {opin.sym} 1500 1200 0 0 {name=p10 lab=dwle}
C {iopin.sym} -700 700 0 1 {name=p8 lab=vdd}
C {iopin.sym} -700 740 0 1 {name=p9 lab=vss}

T {MNC1 MPC1: clk_n, the ck_n phase of the 12 flip-flops, about 45 fF with wire
MNC2 MPC2: clk_reg, their ck_p phase, the delay chain and wle, about 45 fF} -520 -900 0 0 0.2 0.2 {}
T {MND1 to MPD7: delay, so that clk_dly_n falls after cen_q has risen at every corner} 100 -900 0 0 0.2 0.2 {}
N -600 -700 1160 -700 {lab=vdd}
N -600 -500 1160 -500 {lab=vss}
C {lab_pin.sym} -600 -700 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -600 -500 0 0 {name=l2 lab=vss}

N -700 -600 -520 -600 {lab=clk}
N -520 -650 -520 -550 {lab=clk}
N -480 -700 -480 -680 {lab=vdd}
N -480 -620 -480 -580 {lab=clk_n}
N -480 -520 -480 -500 {lab=vss}
N -480 -600 -320 -600 {lab=clk_n}
N -400 -600 -400 -820 {lab=clk_n}
N -400 -820 1500 -820 {lab=clk_n}
C {sky130_fd_pr/pfet_01v8.sym} -500 -650 0 0 {name=MPC1 L=0.18 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -480 -650 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -550 0 0 {name=MNC1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -480 -550 0 1 {name=l4 lab=vss}
C {lab_wire.sym} -370 -600 0 0 {name=l5 lab=clk_n}

N -320 -650 -320 -550 {lab=clk_n}
N -280 -700 -280 -680 {lab=vdd}
N -280 -620 -280 -580 {lab=clk_reg}
N -280 -520 -280 -500 {lab=vss}
N -280 -600 -80 -600 {lab=clk_reg}
N -180 -600 -180 -760 {lab=clk_reg}
N -180 -760 1500 -760 {lab=clk_reg}
C {sky130_fd_pr/pfet_01v8.sym} -300 -650 0 0 {name=MPC2 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -280 -650 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 -550 0 0 {name=MNC2 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -280 -550 0 1 {name=l7 lab=vss}
C {lab_wire.sym} 1300 -760 0 0 {name=l8 lab=clk_reg}

N -80 -650 -80 -550 {lab=clk_reg}
N -40 -700 -40 -680 {lab=vdd}
N -40 -620 -40 -580 {lab=dly1}
N -40 -520 -40 -500 {lab=vss}
N -40 -600 120 -600 {lab=dly1}
C {sky130_fd_pr/pfet_01v8.sym} -60 -650 0 0 {name=MPD1 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -40 -650 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -60 -550 0 0 {name=MND1 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -40 -550 0 1 {name=l10 lab=vss}
C {lab_wire.sym} 60 -600 0 0 {name=l11 lab=dly1}

N 120 -650 120 -550 {lab=dly1}
N 160 -700 160 -680 {lab=vdd}
N 160 -620 160 -580 {lab=dly2}
N 160 -520 160 -500 {lab=vss}
N 160 -600 320 -600 {lab=dly2}
C {sky130_fd_pr/pfet_01v8.sym} 140 -650 0 0 {name=MPD2 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -650 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 -550 0 0 {name=MND2 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -550 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 260 -600 0 0 {name=l14 lab=dly2}

N 320 -650 320 -550 {lab=dly2}
N 360 -700 360 -680 {lab=vdd}
N 360 -620 360 -580 {lab=dly3}
N 360 -520 360 -500 {lab=vss}
N 360 -600 520 -600 {lab=dly3}
C {sky130_fd_pr/pfet_01v8.sym} 340 -650 0 0 {name=MPD3 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -650 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -550 0 0 {name=MND3 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 360 -550 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 460 -600 0 0 {name=l17 lab=dly3}

N 520 -650 520 -550 {lab=dly3}
N 560 -700 560 -680 {lab=vdd}
N 560 -620 560 -580 {lab=dly4}
N 560 -520 560 -500 {lab=vss}
N 560 -600 720 -600 {lab=dly4}
C {sky130_fd_pr/pfet_01v8.sym} 540 -650 0 0 {name=MPD4 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -650 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -550 0 0 {name=MND4 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -550 0 1 {name=l19 lab=vss}
C {lab_wire.sym} 660 -600 0 0 {name=l20 lab=dly4}

N 720 -650 720 -550 {lab=dly4}
N 760 -700 760 -680 {lab=vdd}
N 760 -620 760 -580 {lab=dly5}
N 760 -520 760 -500 {lab=vss}
N 760 -600 920 -600 {lab=dly5}
C {sky130_fd_pr/pfet_01v8.sym} 740 -650 0 0 {name=MPD5 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -650 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 -550 0 0 {name=MND5 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -550 0 1 {name=l22 lab=vss}
C {lab_wire.sym} 860 -600 0 0 {name=l23 lab=dly5}

N 920 -650 920 -550 {lab=dly5}
N 960 -700 960 -680 {lab=vdd}
N 960 -620 960 -580 {lab=dly6}
N 960 -520 960 -500 {lab=vss}
N 960 -600 1120 -600 {lab=dly6}
C {sky130_fd_pr/pfet_01v8.sym} 940 -650 0 0 {name=MPD6 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -650 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 -550 0 0 {name=MND6 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -550 0 1 {name=l25 lab=vss}
C {lab_wire.sym} 1060 -600 0 0 {name=l26 lab=dly6}

N 1120 -650 1120 -550 {lab=dly6}
N 1160 -700 1160 -680 {lab=vdd}
N 1160 -620 1160 -580 {lab=clk_dly_n}
N 1160 -520 1160 -500 {lab=vss}
N 1160 -600 1300 -600 {lab=clk_dly_n}
N 1300 -600 1300 -420 {lab=clk_dly_n}
N 1300 -420 -560 -420 {lab=clk_dly_n}
N -560 -420 -560 -180 {lab=clk_dly_n}
N -560 -180 -260 -180 {lab=clk_dly_n}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -650 0 0 {name=MPD7 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -650 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -550 0 0 {name=MND7 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -550 0 1 {name=l28 lab=vss}
C {lab_wire.sym} 1200 -420 0 0 {name=l29 lab=clk_dly_n}

T {MNP11 to MPP12: delayed clock AND enabled. MNP11 is weak (0.42/0.5), so that access falls
late at the end of a write, when the word line is held only by wle and precharge must wait
for it to fall. At 0.64/0.15 pch_b fell 72 ps after the word line was down at ff_hot.} -400 -400 0 0 0.2 0.2 {}
T {MNP21 to MPP22: hold precharge off until the
delayed clock has fallen and, in a read, until
the dummy word line is down. The 1 um pull-ups
slow the start of precharge for the same reason.} 0 -400 0 0 0.2 0.2 {}
N -480 -340 1180 -340 {lab=vdd}
N -480 20 1180 20 {lab=vss}
C {lab_pin.sym} -480 -340 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -480 20 0 0 {name=l31 lab=vss}

N -700 -280 -260 -280 {lab=cen_q}
N -300 -280 -300 -40 {lab=cen_q}
N -300 -40 -260 -40 {lab=cen_q}
N -420 -180 -420 -40 {lab=clk_dly_n}
N -220 -340 -220 -310 {lab=vdd}
N -220 -250 -220 -210 {lab=p1_mid1}
N -220 -150 -220 -100 {lab=access}
N -220 -100 -220 -70 {lab=access}
N -380 -100 -380 -70 {lab=access}
N -380 -100 -140 -100 {lab=access}
N -380 -10 -380 20 {lab=vss}
N -220 -10 -220 20 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -240 -280 0 0 {name=MPP12 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -220 -280 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -220 -230 0 1 {name=l33 lab=p1_mid1}
C {sky130_fd_pr/pfet_01v8.sym} -240 -180 0 0 {name=MPP11 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -220 -180 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -40 0 0 {name=MNP11 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -380 -40 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -240 -40 0 0 {name=MNP12 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -220 -40 0 1 {name=l36 lab=vss}

N -140 -100 -140 -280 {lab=access}
N -140 -280 140 -280 {lab=access}
N 100 -280 100 -40 {lab=access}
N 100 -40 140 -40 {lab=access}
N -700 70 -60 70 {lab=dwl}
N -60 70 -60 -180 {lab=dwl}
N -60 -180 140 -180 {lab=dwl}
N -20 -180 -20 -40 {lab=dwl}
N 180 -340 180 -310 {lab=vdd}
N 180 -250 180 -210 {lab=p2_mid1}
N 180 -150 180 -100 {lab=pch_low}
N 180 -100 180 -70 {lab=pch_low}
N 20 -100 20 -70 {lab=pch_low}
N 20 -100 380 -100 {lab=pch_low}
N 20 -10 20 20 {lab=vss}
N 180 -10 180 20 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -280 0 0 {name=MPP22 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -280 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 180 -230 0 1 {name=l38 lab=p2_mid1}
C {sky130_fd_pr/pfet_01v8.sym} 160 -180 0 0 {name=MPP21 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -180 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNP21 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -40 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -40 0 0 {name=MNP22 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -40 0 1 {name=l41 lab=vss}
C {lab_wire.sym} -40 -280 0 0 {name=l42 lab=access}
C {lab_wire.sym} 320 -100 0 0 {name=l43 lab=pch_low}

T {MNP3 MPP3: buffer,
also starts wle} 380 -400 0 0 0.2 0.2 {}
N 380 -150 380 -50 {lab=pch_low}
N 420 -340 420 -180 {lab=vdd}
N 420 -120 420 -80 {lab=pch_on}
N 420 -20 420 20 {lab=vss}
N 420 -100 680 -100 {lab=pch_on}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MPP3 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -150 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MNP3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -50 0 1 {name=l45 lab=vss}
C {lab_wire.sym} 640 -100 0 0 {name=l46 lab=pch_on}

T {MNP4 MPP4: buffer,
fanout about 3} 680 -400 0 0 0.2 0.2 {}
N 680 -150 680 -50 {lab=pch_on}
N 720 -340 720 -180 {lab=vdd}
N 720 -120 720 -80 {lab=pch_on_n}
N 720 -20 720 20 {lab=vss}
N 720 -100 980 -100 {lab=pch_on_n}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MPP4 L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -150 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=MNP4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -50 0 1 {name=l48 lab=vss}
C {lab_wire.sym} 900 -100 0 0 {name=l49 lab=pch_on_n}

T {MNP5 MPP5a MPP5b: 16 precharge groups,
4 sense amplifiers, the replica and wire,
about 60 fF} 980 -400 0 0 0.2 0.2 {}
N 980 -150 980 -50 {lab=pch_on_n}
N 940 -100 940 -210 {lab=pch_on_n}
N 940 -210 1120 -210 {lab=pch_on_n}
N 1120 -210 1120 -150 {lab=pch_on_n}
N 1120 -150 1140 -150 {lab=pch_on_n}
N 1020 -340 1020 -180 {lab=vdd}
N 1180 -340 1180 -180 {lab=vdd}
N 1020 -120 1020 -80 {lab=pch_b}
N 1180 -120 1180 -100 {lab=pch_b}
N 1020 -20 1020 20 {lab=vss}
N 1020 -100 1500 -100 {lab=pch_b}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MPP5a L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -150 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -150 0 0 {name=MPP5b L=0.18 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -150 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MNP5 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -50 0 1 {name=l52 lab=vss}

T {MNW11 to MPW13: wle rises two stages after the pch_b buffer
starts, falls once sae has fired in a read, and falls first
with clk_reg otherwise} -480 220 0 0 0.2 0.2 {}
N 640 180 1240 180 {lab=vdd}
N 960 620 1240 620 {lab=vss}
C {lab_pin.sym} 1240 180 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1240 620 0 1 {name=l54 lab=vss}

N 560 -100 560 360 {lab=pch_on}
N 560 360 920 360 {lab=pch_on}
N 600 240 600 360 {lab=pch_on}
N -700 460 920 460 {lab=sae_n}
N 720 240 760 240 {lab=sae_n}
N 720 240 720 460 {lab=sae_n}
N 500 560 920 560 {lab=clk_reg}
N 900 240 920 240 {lab=clk_reg}
N 900 240 900 560 {lab=clk_reg}
C {lab_pin.sym} 500 560 0 0 {name=l55 lab=clk_reg}
N 640 180 640 210 {lab=vdd}
N 800 180 800 210 {lab=vdd}
N 960 180 960 210 {lab=vdd}
N 640 270 640 300 {lab=wle_n}
N 800 270 800 300 {lab=wle_n}
N 960 270 960 300 {lab=wle_n}
N 960 300 960 330 {lab=wle_n}
N 640 300 1140 300 {lab=wle_n}
N 960 390 960 430 {lab=w1_mid1}
N 960 490 960 530 {lab=w1_mid2}
N 960 590 960 620 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 240 0 0 {name=MPW11 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 640 240 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 240 0 0 {name=MPW12 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 800 240 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 240 0 0 {name=MPW13 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 960 240 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 940 360 0 0 {name=MNW11 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 960 360 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 960 410 0 1 {name=l60 lab=w1_mid1}
C {sky130_fd_pr/nfet_01v8.sym} 940 460 0 0 {name=MNW12 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 960 460 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 960 510 0 1 {name=l62 lab=w1_mid2}
C {sky130_fd_pr/nfet_01v8.sym} 940 560 0 0 {name=MNW13 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 960 560 0 1 {name=l63 lab=vss}
C {lab_wire.sym} 1080 300 0 0 {name=l64 lab=wle_n}

T {MNW2 MPW2: the four low-line gates of
the decoder, wre and wire, about 20 fF} 1200 420 0 0 0.2 0.2 {}
N 1140 250 1140 350 {lab=wle_n}
N 1180 180 1180 220 {lab=vdd}
N 1180 280 1180 320 {lab=wle}
N 1180 380 1180 620 {lab=vss}
N 1180 300 1500 300 {lab=wle}
C {sky130_fd_pr/pfet_01v8.sym} 1160 250 0 0 {name=MPW2 L=0.18 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 250 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 350 0 0 {name=MNW2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 350 0 1 {name=l66 lab=vss}

T {The 5 um pull-up of the pch_b driver is split into two equal fingers, MPP5a and MPP5b.} -700 800 0 0 0.2 0.2 {}
T {The PMOS of the switching paths take L 0.18 because their width off in standby is small.
At ff_hot an off pfet_01v8 leaks about 1.5 nA/um at L 0.18, against 2 pA/um at L 0.25 and
W 1 (93 pA/um at W 0.42, make off_current), and the shorter device cuts the gate load.} -700 860 0 0 0.2 0.2 {}
T {Each junction is a diffusion strip 0.29 um long across the full width:
ad = as = 0.29 W, pd = ps = 2 (W + 0.29).} -700 940 0 0 0.2 0.2 {}

T {MNE1 to MPE4: dummy word-line enable. dwle follows access through four inverters, so that
the dummy word line rises ahead of the real word lines, whose enable wle comes four stages after
access and passes two more gates in the decoder. The head start stands for the delay from the
replica bitline to sae, so that both are gate delays and track each other.} -460 1000 0 0 0.2 0.2 {}
N -100 1100 580 1100 {lab=vdd}
N -100 1300 580 1300 {lab=vss}
C {lab_pin.sym} -100 1100 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -100 1300 0 0 {name=l68 lab=vss}
N -200 1200 -80 1200 {lab=access}
C {lab_pin.sym} -200 1200 0 0 {name=l69 lab=access}
N -80 1150 -80 1250 {lab=access}
N -40 1100 -40 1120 {lab=vdd}
N -40 1180 -40 1220 {lab=dwle1}
N -40 1280 -40 1300 {lab=vss}
N -40 1200 120 1200 {lab=dwle1}
C {sky130_fd_pr/pfet_01v8.sym} -60 1150 0 0 {name=MPE1 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -40 1150 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -60 1250 0 0 {name=MNE1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -40 1250 0 1 {name=l71 lab=vss}
C {lab_wire.sym} 60 1200 0 0 {name=l72 lab=dwle1}
N 120 1150 120 1250 {lab=dwle1}
N 160 1100 160 1120 {lab=vdd}
N 160 1180 160 1220 {lab=dwle2}
N 160 1280 160 1300 {lab=vss}
N 160 1200 320 1200 {lab=dwle2}
C {sky130_fd_pr/pfet_01v8.sym} 140 1150 0 0 {name=MPE2 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 160 1150 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 1250 0 0 {name=MNE2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 160 1250 0 1 {name=l74 lab=vss}
C {lab_wire.sym} 260 1200 0 0 {name=l75 lab=dwle2}
N 320 1150 320 1250 {lab=dwle2}
N 360 1100 360 1120 {lab=vdd}
N 360 1180 360 1220 {lab=dwle3}
N 360 1280 360 1300 {lab=vss}
N 360 1200 520 1200 {lab=dwle3}
C {sky130_fd_pr/pfet_01v8.sym} 340 1150 0 0 {name=MPE3 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1150 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 1250 0 0 {name=MNE3 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1250 0 1 {name=l77 lab=vss}
C {lab_wire.sym} 460 1200 0 0 {name=l78 lab=dwle3}
N 520 1150 520 1250 {lab=dwle3}
N 560 1100 560 1120 {lab=vdd}
N 560 1180 560 1220 {lab=dwle}
N 560 1280 560 1300 {lab=vss}
N 560 1200 1500 1200 {lab=dwle}
C {sky130_fd_pr/pfet_01v8.sym} 540 1150 0 0 {name=MPE4 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 560 1150 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 1250 0 0 {name=MNE4 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 560 1250 0 1 {name=l80 lab=vss}
