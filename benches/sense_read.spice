* sram64x4 read path of one bit, for the sense offset bench

* The timing path from the clock to wl and to sae is the macro's own, down
* to the replica cell. Loads that only hang on a line (the gates of the other
* bits, rows and registers, and the cells that are not read) are lumped into
* one device of their summed width, with the wiring of the extracted array.
* From wl at half the supply to sae at the tail's level, nominal, this path
* and the whole macro in the model bench's read of word 59 (sense_read_mc at
* --samples 0, extracted array, schematic periphery) take, in ps:
*
*   corner    this bench   macro
*   tt           195        194
*   ss_cold      305        305
*   ff_hot       137        139
*   sf_hot       240        241
*   fs_cold      263        265

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock through 1 kOhm with 200 ps edges, rising at 1 ns and every 20 ns after
vclk_level clk_level 0 PULSE(0 1 0.9n 0.2n 0.2n 9.8n 20n)
eclk_in clk_in 0 clk_level 0 {vdd}
rclk clk_in clk 1k

* address register outputs through 1 kOhm, column position 2 in the first
* cycle and 3 in the second
vaddr0_level addr0_level 0 PULSE(0 1 21.1n 0.2n 0.2n 19.8n 40n)
era0_in ra0_in 0 addr0_level 0 {vdd}
rra0 ra0_in ra0 1k
era1_in ra1_in 0 vdd 0 1
rra1 ra1_in ra1 1k

* register states of an enabled read
vcen_q cen_q 0 0
vread read 0 {vdd}
vwrite write 0 0
vcsel csel 0 0
vwd wd 0 0

* clock phases, precharge, word-line and dummy word-line enables
xclock clk cen_q dwl sae_n clk_reg clk_n pch_b wle dwle vdd vss sram_clock_gen
cclk_n clk_n vss 9f
cclk_reg clk_reg vss 9f
cdwle dwle vss 8f
cwle wle vss 8f
cpchb pch_b vss 14f

* clock pins of the twelve input registers
xregisters_n_n vss clk_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10.08 nf=1 ad=2.923 as=2.923 pd=20.16 ps=20.16
xregisters_n_p vdd clk_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=12.72 nf=1 ad=3.689 as=3.689 pd=25.44 ps=25.44
xregisters_p_n vss clk_reg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10.08 nf=1 ad=2.923 as=2.923 pd=20.16 ps=20.16
xregisters_p_p vdd clk_reg vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=10.08 nf=1 ad=2.923 as=2.923 pd=20.16 ps=20.16

* write enable, idle in reads
xwre_n wle write wre_n vdd vss sram_nand2
xwre wre_n wre vdd vss sram_inv
cwre wre vss 12f

* column selects
* Positions 0 and 1 stay off in both reads, so their selects are tied off
* behind their gates.
xra0_n ra0 ra0_n vdd vss sram_inv
xra1_n ra1 ra1_n vdd vss sram_inv
xcol0 dwle ra1_n ra0_n col0_n vdd vss sram_nand3
xcol1 dwle ra1_n ra0 col1_n vdd vss sram_nand3
xcol2 dwle ra1 ra0_n col2_n vdd vss sram_nand3
xcol3 dwle ra1 ra0 col3_n vdd vss sram_nand3
xcolsel2 col2_n colsel2 vdd vss sram_inv
xcolsel3 col3_n colsel3 vdd vss sram_inv
xcselb2 colsel2 cselb2 vdd vss sram_inv
xcselb3 colsel3 cselb3 vdd vss sram_inv
ccselb2 cselb2 vss 12f
ccselb3 cselb3 vss 12f
vcselb0 cselb0 0 {vdd}
vcselb1 cselb1 0 {vdd}

* write-select gates on colsel, and the other three bits' read mux devices
* on cselb
xwsel2_p vdd colsel2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwsel2_n vss colsel2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwsel3_p vdd colsel3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwsel3_n vss colsel3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmuxes2 vdd cselb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmuxes3 vdd cselb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* row decode: row 14's low line gated by wle, with the other three gates on
* wle and the other three row drivers on lowg2
vlow2 low2 0 {vdd}
vhigh0 high0 0 0
vhigh3 high3 0 {vdd}
xgate2 low2 wle lowg2_n vdd vss sram_nand2
xgates_p vdd wle vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgates_n vss wle vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=6.1 ps=6.1
xlowg2 lowg2_n lowg2 vdd vss sram_inv
clowg2 lowg2 vss 7f
xrow14 lowg2 high3 wl vdd vss sram_row_driver
xrows_p vdd lowg2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xrows_n vss lowg2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwl wl vss 1f

* the row's cells on the other twelve columns: the access devices to their
* low nodes, which conduct while wl is high, and to their high nodes
xrow_low vdd wl vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=9.6 nf=1 ad=1.344 as=3.78 pd=12.96 ps=28.68
xrow_high vdd wl vdd vss sky130_fd_pr__nfet_01v8 L=0.25 W=9.6 nf=1 ad=1.344 as=3.78 pd=12.96 ps=28.68
crow_wire wl vss 20.7f

* precharge of the bit's four columns, and the gates of the other twelve
xprecharge0 bl0 blb0 pch_b vdd sram_precharge
xprecharge1 bl1 blb1 pch_b vdd sram_precharge
xprecharge2 bl2 blb2 pch_b vdd sram_precharge
xprecharge3 bl3 blb3 pch_b vdd sram_precharge
xprecharges vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=17.04 nf=1 ad=4.942 as=4.942 pd=34.66 ps=34.66

* links from the array's edge to the column periphery
cbl0 bl0 vss 2f
cbl1 bl1 vss 2f
cbl2 bl2 vss 2f
cbl3 bl3 vss 2f
cblb0 blb0 vss 2f
cblb1 blb1 vss 2f
cblb2 blb2 vss 2f
cblb3 blb3 vss 2f

* the row's cell on each column: 0 on columns 0 and 2, 1 on columns 1 and 3
xcell0 bl0 blb0 wl q0 qb0 vdd vss sram_bitcell
xcell1 bl1 blb1 wl q1 qb1 vdd vss sram_bitcell
xcell2 bl2 blb2 wl q2 qb2 vdd vss sram_bitcell
xcell3 bl3 blb3 wl q3 qb3 vdd vss sram_bitcell
.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd} v(q3)={vdd} v(qb3)=0

* the other fifteen cells of each column at data 0, whose access devices
* leak onto bl, and the bitline wiring
xcolumn0_bl bl0 vss vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
xcolumn0_blb blb0 vss vdd vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
xcolumn1_bl bl1 vss vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
xcolumn1_blb blb1 vss vdd vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
xcolumn2_bl bl2 vss vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
xcolumn2_blb blb2 vss vdd vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
xcolumn3_bl bl3 vss vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
xcolumn3_blb blb3 vss vdd vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
cbl0_wire bl0 vss 8.1f
cblb0_wire blb0 vss 7.9f
cbl1_wire bl1 vss 8.1f
cblb1_wire blb1 vss 7.9f
cbl2_wire bl2 vss 8.1f
cblb2_wire blb2 vss 7.9f
cbl3_wire bl3 vss 8.1f
cblb3_wire blb3 vss 7.9f

* column mux, sense amplifier and output latch of the bit, dout at 0
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 csel csel csel csel cselb0 cselb1 cselb2 cselb3
+ wre wd sbl sblb vdd vss sram_colmux
xsense sbl sblb sae pch_b write out outb vdd vss sram_sense_amp
xlatch out outb sae dout vdd vss sram_output_latch
cdout dout vss 10f
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}

* the other three bits' sense amplifiers and output latches on sae and pch_b
xtails vss sae vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisolation vdd sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlatches_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatches_n vss sae vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsense_precharges vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=9.78 ps=9.78

* dummy word line over the dummy row's sixteen access devices to the held
* low node and sixteen to the supply side
xdummy_driver dwle read dwl vdd vss sram_row_driver
cdwl dwl vss 1f
xdummy_low vss dwl vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=12.8 nf=1 ad=5.04 as=3.392 pd=38.24 ps=34.08
xdummy_high vdd dwl vdd vss sky130_fd_pr__nfet_01v8 L=0.25 W=12.8 nf=1 ad=5.04 as=3.392 pd=38.24 ps=34.08
cdummy_wire dwl vss 18.2f

* replica column: the pulling cell on dwl and the fifteen idle cells
xreplica rbl dwl vdd vss sram_replica_cell
xreplica_idle rbl vss vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=12 nf=1 ad=1.68 as=4.725 pd=16.2 ps=35.85
creplica_wire rbl vss 7.9f
crbl rbl vss 2f

* replica detector, sae gates and the sae driver
xdetector pch_b rbl det vdd vss sram_replica_detector
xsae_n0 det read sae_n vdd vss sram_nand2
xsae_n1 det read sae_n vdd vss sram_nand2
xsae_n2 det read sae_n vdd vss sram_nand2
xsae sae_n sae vdd vss sram_sense_driver
csae sae vss 12f

* search step
* Four bench gates time the step from pch_b in the second cycle, so that it
* lands after precharge is off and before wl rises at every corner. The two
* sources scale it to the size that the control block sets and couple it
* through 2 fF, bl3 down and blb3 up by the same amount, so that the sense
* amplifier resolves at about the common mode of the macro's read.
earm arm_in 0 addr0_level 0 {vdd}
rarm arm_in arm 1k
xstep_nand pch_b arm step_n vdd vss sram_nand2
xstep_delay step_n step_delay vdd vss sram_inv
xstep_delay_n step_delay step_delay_n vdd vss sram_inv
xstep_go step_delay_n step_go vdd vss sram_inv
estep_low step_low 0 step_go 0 0
estep_high step_high 0 step_go 0 0
cstep_low step_low bl3 2f
cstep_high step_high blb3 2f
