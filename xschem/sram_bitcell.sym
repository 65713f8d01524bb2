v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist sram_bitcell"
template="name=X1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=bl dir=inout}
L 4 -60 -40 -40 -40 {}
B 5 62.5 -42.5 57.5 -37.5 {name=blb dir=inout}
L 4 40 -40 60 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=wl dir=in}
L 4 -60 0 -40 0 {}
B 5 -62.5 17.5 -57.5 22.5 {name=q dir=inout}
L 4 -60 20 -40 20 {}
B 5 57.5 17.5 62.5 22.5 {name=qb dir=inout}
L 4 40 20 60 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@name} -35 -55 0 0 0.2 0.2 {}
T {sram_bitcell} -35 40 0 0 0.2 0.2 {}
