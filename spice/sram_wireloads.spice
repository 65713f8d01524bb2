* sram64x4 estimated wire loads

* Estimates for the schematic only. The array is drawn later, and its
* extracted netlist then replaces the bitline and word-line entries here.
* Bitline: 16 rows at about 3 um plus 20 um to the column periphery, on
* metal 1 beside its neighbours, taken as 20 fF. Word line: 17 columns at
* about 4 um plus the driver strap, taken as 25 fF. The dummy word line
* carries the same wire plus 53 fF, because only 8 of the 32 access gates of
* a real row hang on it (24 gates of 0.8/0.25 at about 2.2 fF each).

.subckt sram_wireloads bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ dwl rbl pch_b wle wre sae csel0 csel1 csel2 csel3 cselb0 cselb1 cselb2 cselb3 vss

* bitlines
Cbl0 bl0 vss 20f
Cbl1 bl1 vss 20f
Cbl2 bl2 vss 20f
Cbl3 bl3 vss 20f
Cbl4 bl4 vss 20f
Cbl5 bl5 vss 20f
Cbl6 bl6 vss 20f
Cbl7 bl7 vss 20f
Cbl8 bl8 vss 20f
Cbl9 bl9 vss 20f
Cbl10 bl10 vss 20f
Cbl11 bl11 vss 20f
Cbl12 bl12 vss 20f
Cbl13 bl13 vss 20f
Cbl14 bl14 vss 20f
Cbl15 bl15 vss 20f
Cblb0 blb0 vss 20f
Cblb1 blb1 vss 20f
Cblb2 blb2 vss 20f
Cblb3 blb3 vss 20f
Cblb4 blb4 vss 20f
Cblb5 blb5 vss 20f
Cblb6 blb6 vss 20f
Cblb7 blb7 vss 20f
Cblb8 blb8 vss 20f
Cblb9 blb9 vss 20f
Cblb10 blb10 vss 20f
Cblb11 blb11 vss 20f
Cblb12 blb12 vss 20f
Cblb13 blb13 vss 20f
Cblb14 blb14 vss 20f
Cblb15 blb15 vss 20f

* word lines
Cwl0 wl0 vss 25f
Cwl1 wl1 vss 25f
Cwl2 wl2 vss 25f
Cwl3 wl3 vss 25f
Cwl4 wl4 vss 25f
Cwl5 wl5 vss 25f
Cwl6 wl6 vss 25f
Cwl7 wl7 vss 25f
Cwl8 wl8 vss 25f
Cwl9 wl9 vss 25f
Cwl10 wl10 vss 25f
Cwl11 wl11 vss 25f
Cwl12 wl12 vss 25f
Cwl13 wl13 vss 25f
Cwl14 wl14 vss 25f
Cwl15 wl15 vss 25f

* replica column
Cdwl dwl vss 78f
Crbl rbl vss 20f

* control lines across the 16 columns
Cpch pch_b vss 12f
Cwle wle vss 8f
Cwre wre vss 10f
Csae sae vss 10f
Ccsel0 csel0 vss 10f
Ccsel1 csel1 vss 10f
Ccsel2 csel2 vss 10f
Ccsel3 csel3 vss 10f
Ccselb0 cselb0 vss 10f
Ccselb1 cselb1 vss 10f
Ccselb2 cselb2 vss 10f
Ccselb3 cselb3 vss 10f
.ends
