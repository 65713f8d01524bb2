# sram64x4

sram64x4 is a 64-word by 4-bit single-port static RAM hard macro for a
microcontroller's scratchpad, designed at transistor level on SKY130
(nfet_01v8 and pfet_01v8). It runs from the CPU logic's rail, 1.62 V to
1.98 V, from -40 C to 85 C, at a 50 MHz clock. It holds a 16 by 16 array of 6T
cells drawn under the ordinary logic rules, a static row decoder, PMOS
precharge, a 4:1 column mux with write drivers, latch sense amplifiers with
input isolation, and a control block whose sense enable is timed by a replica
column on a dummy word line. The array, its replica column and its dummy row
are drawn in Magic and extracted; the periphery is simulated from its
schematics with estimated wire loads. A timed SystemVerilog model
(`model/sram64x4.sv`) stands for the macro in logic simulation, and a March
C- self-test wrapper (`rtl/sram64x4_bist.sv`) lets a production tester check
every cell through four pins.

```
   clk cen wen addr din
        |
 +------v--------------------+      +------------------------------+
 | sram_control: registers,  |----->| sram_decoder: predecoders,   |
 | clock phases, pch_b, wle, |      | low lines gated by wle,      |
 | dwle, column selects,     |      | 16 word-line drivers, dummy  |
 | replica detector, sae     |<--+  | word-line driver (dwle)      |
 +------+--------------------+   |  +--------------+---------------+
        |                        |                 | wl[15:0], dwl
        |                        |  +--------------v---------------+
        |                        +--| sram_array (drawn): 16 x 16  |
        |                      rbl  | cells, replica column, dummy |
        |                           | row                          |
        |                           +--------------+---------------+
        |                                          | bl, blb [15:0]
        |                           +--------------v---------------+
        +-------------------------->| sram_columns: precharge (x16)|
                                    | 4:1 mux and write driver (x4)|
                                    | sense amp, output latch (x4) |
                                    +--------------+---------------+
                                                   | dout[3:0]
```

## Results

The figures below come from one run, `signoff run signoff/sram64x4.toml`
inside `.ci/run`, in a fresh clone of the commit "Record make crossings on the
shielded array with its later sense enable". The bit cell
and the array (with its replica column and dummy row) are the extracted
layout, capacitance only; the periphery is its schematic with the estimated
wire loads of `spice/sram_wireloads.spice`, `spice/sram_decoder.spice` and
`spice/sram_control.spice`. No figure in this table comes from the model. Margins are at
1.62 V over 40 fixed-seed mismatch samples at each corner. One bench at one
corner runs again with `signoff sim signoff/sram64x4.toml BENCH --corner C`.

The split rows are the least latch-node split over every read and bit of the
bench, taken where `sae` brings the sense amplifier's tail to its level
(100 nA a square, from a probe of the tail device in each deck). The sense
inputs' split at `sae`'s 50% point is printed beside it as `sae_split_mv`.

| Row | Bench | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|---|
| `function_tt` (words) | readwrite | at least 16 | 16 | | | | | met |
| `checkerboard_16_words` (words) | readwrite | at least 16 | 16 | 16 | 16 | 16 | 16 | met on the extracted array |
| `read_access` (ns) | readwrite | at most 4, stretch | 1.903 | 2.856 | 1.441 | 2.427 | 2.314 | met |
| `bitline_split_*` (mV) | readwrite | none, feeds the sense-margin goal | 317.0 | 252.8 | 330.7 | 267.0 | 298.8 | measured on the latch nodes |
| `sae_split_mv` (mV) | readwrite | none | 609.9 | 438.5 | 654.0 | 523.6 | 519.5 | printed, no row |
| tail's level (V) | readwrite | none | 0.577 | 0.676 | 0.467 | 0.487 | 0.680 | printed, no row |
| word line to the tail's level (ns) | readwrite | none | 0.194 | 0.303 | 0.139 | 0.240 | 0.261 | printed, no row |
| `unselected_wordline` (mV) | readwrite | at most 100 | 38.8 | 23.6 | 51.6 | 33.4 | 28.5 | met |
| `precharge_after_wordline` (ns) | readwrite | at least 0.1 | 0.275 | 0.449 | 0.195 | 0.386 | 0.331 | met |
| `droop_16_words` (words) | droop | at least 16 | 16 | 16 | 16 | 16 | 16 | met on the extracted array |
| access under droop (ns) | droop | none | 2.389 | 4.283 | 1.672 | 3.218 | 3.298 | printed, no row |
| split under droop (mV) | droop | none | 279.7 | 199.5 | 306.3 | 232.7 | 253.7 | printed, no row |
| `disturb_words` (words) | disturb | at least 4 | 4 | 4 | 4 | 4 | 4 | met, 26 of 26 reads |
| split in `disturb` (mV) | disturb | none | 314.4 | 253.2 | 330.2 | 268.7 | 307.2 | printed, no row |
| `disturb_droop_words` (words) | disturb_droop | at least 4 | 4 | 4 | 4 | 4 | 4 | met, 26 of 26 reads |
| split in `disturb_droop` (mV) | disturb_droop | none | 281.7 | 199.2 | 303.8 | 233.7 | 253.5 | printed, no row |
| `read_snm_mean_*` (mV) | butterfly | none, feeds the goal | 374.5 | 396.6 | 346.8 | 316.6 | 426.6 | measured on the extracted cell |
| `read_snm_sigma_*` (mV) | butterfly | none, feeds the goal | 5.41 | 5.62 | 5.38 | 5.48 | 5.49 | measured on the extracted cell |
| `write_margin_mean_*` (mV) | butterfly | none, feeds the goal | 703.7 | 712.4 | 695.7 | 697.4 | 706.9 | measured on the extracted cell |
| `write_margin_sigma_*` (mV) | butterfly | none, feeds the goal | 7.58 | 7.85 | 7.36 | 7.43 | 7.63 | measured on the extracted cell |
| `sense_offset_sigma_*` (mV) | sense_offset | none, feeds the goal | 9.29 | 9.38 | 8.89 | 9.31 | 9.41 | measured on the read path (extracted cells, schematic periphery) |
| `standby_leakage` (uA) | standby | at most 2 | | | 0.0896 | | | met |
| `standby_clock_parked_high` (uA) | standby | at most 2 | | | 0.0896 | | | met |
| `standby_dout_hold` (mV) | standby | at most 50 | | | 0.0000025 | | | met, over all four outputs |
| `active_current` (uA) | active | at most 150 | 117.61 | | | | | met, with every address and data pin moving each cycle |

The goals, mean minus 6.4 sigma at the worst corner, from the same run: read
SNM 281.5 mV (at least 90), write margin 648.6 mV (at least 150), and sense
margin 192.7 mV (at least 30, the split at ss_cold less 6.4 times its
offset sigma). All three are met. Against the least split of any bench, 199.2
mV in `disturb_droop` at ss_cold with the supply drooping at every word-line
rise, the sense margin would be 139.2 mV.

That run ended SIGNOFF PASS for `signoff/sram64x4.toml`: its 18 binding
rows (12 locked, 6 from the design review) met at every corner they name,
the three goals met, and its three planted faults caught. `signoff/sram_array.toml` ended
SIGNOFF PASS as well, with its layout fault caught.

The active current by block, from one run of `make active_blocks` at tt (the
same stimulus on a copy of the top netlist with a supply for each block,
extracted array, schematic periphery, run at the commit "Record make
crossings on the shielded array with its later sense enable"):

| Block | Current (uA) |
|---|---|
| control (registers, clock phases, replica detector, `sae` driver) | 55.76 |
| precharge | 27.30 |
| decoder (predecoders, word-line and dummy word-line drivers) | 20.56 |
| sense amplifiers and output latches | 9.36 |
| column mux and write drivers | 4.63 |
| array with replica column and dummy row | 0.01 |
| total | 117.62 |

The same run repeated at `reltol=1e-4` gave a total of 117.00 uA, 0.53% less.

The precharge margin takes `pch_b` as falling at 80% of the supply. At 90%
the drooping rail of the droop benches crossed that level by itself, and
their ff_hot runs printed -9.6 ns.

`sense_offset` refers the sense amplifier's offset to the latch nodes at the
instant where `sae` brings the tail to its level, with its input arriving as
in the macro's read (`benches/sense_read.spice`). The macro's own clock
generator, word-line and dummy word-line drivers, replica cell and `sae`
driver time the read, within 2 ps of the whole macro from the word line to the
tail's level (nominal runs of both). A real cell holding 1 discharges `blb3`
on a word-line pulse; the read before it, of a 0 on column position 2, leaves
its residue on the same sense amplifier, and the read mux then switches to
position 3. Each sample has the kit's mismatch on every device of the deck:
the cells, the mux, the sense amplifier, the output latch and the timing path.
A step coupled through 2 fF onto `bl3` and `blb3` before the word line rises,
in opposite directions, shifts the split; the search (described in the deck)
finds the step at which the read flips, and the sample's offset is the latch
split there, read off a straight line through every read of the sample. The
sigma of 8.9 to 9.4 mV is over the plan's budget of 8 mV at every corner.

`make margins_300` on the extracted cell (300 fixed-seed samples at 1.62 V,
run at the commit "Merge the benches of the offset on the real column, the
disturb runs, the drooping inputs and the fair active stimulus") gives every
lower bound above its goal:

| Corner | Margin | Mean (mV) | Sigma (mV) | Mean - 6.4 sigma (mV) | Lower 95% bound (mV) |
|---|---|---|---|---|---|
| sf_hot | read SNM | 317.51 | 5.38 | 283.11 | 279.49 |
| sf_hot | write margin | 697.57 | 7.30 | 650.86 | 645.46 |
| ff_hot | read SNM | 347.66 | 5.35 | 313.42 | 309.79 |
| ff_hot | write margin | 695.79 | 7.26 | 649.36 | 643.97 |

### Random words

`make random_words` writes random data into all 64 words and reads every
word back once, on the whole macro with the drawn array extracted
(capacitance only) and the periphery on its schematics. `scripts/random_words.tcl`
draws the data and two shuffled orders of the addresses from seed 1 with
Tcl's `srand` and `rand()`, and types out the stimulus and the operation list
`benches/random_words.txt`. The 64 writes come first, in one order, and the
64 reads follow in the other. The array starts at 0 from
`spice/sram_array_ic.spice`, so every read returns data written in the same
run, after reads of every column position. The inputs hold each level only
inside the window of 0.5 ns around each rising edge, as in the checkerboard.
The post script first checks that the run's deck drives the operation list.
It then prints the figures of `readwrite`, every failing word (address,
expected and read data), the five reads and bits of least latch-node split,
and the read of least split on column 15, each with its history.

The history of a read and bit gives the read before it (address, column
position, data, and the same bit's value there) and whether that bit held the
opposite value. Every read fires all four sense amplifiers, so the read before
is the last one on the bit's sense amplifier. The history also gives the last
earlier read of the same column and the bit that it returned.

The figures below come from `make random_words RANDOM_CORNERS="tt ss_cold"`
at the commit "Add make random_words, which runs the random words bench at the
corners of RANDOM_CORNERS side by side and prints one table over every corner
run" (seed 1). The read of least split on column 15 was printed by the post
script of the commit "Print the random words read of least split on column 15,
beside the replica column, and show it in the summary", run again over the
same data files. ff_hot, sf_hot and fs_cold come from `make random_words
RANDOM_CORNERS="ff_hot sf_hot fs_cold"` at the commit "Make the random words
stimulus part of the generated files that CI checks against their generator"
(seed 1). `make
random_words_summary` prints every corner in one table.

| Corner | Words right | Reads right | Failing words | `split_mv` | `sae_split_mv` | `access_ns` |
|---|---|---|---|---|---|---|
| tt | 64 of 64 | 64 of 64 | none | 317.3 | 610.4 | 1.901 |
| ss_cold | 64 of 64 | 64 of 64 | none | 252.9 | 438.6 | 2.858 |
| ff_hot | 64 of 64 | 64 of 64 | none | 330.7 | 653.6 | 1.439 |
| sf_hot | 64 of 64 | 64 of 64 | none | 266.3 | 522.1 | 2.424 |
| fs_cold | 64 of 64 | 64 of 64 | none | 304.6 | 523.6 | 2.318 |

Data are in hexadecimal. Cycles count from 0, and the reads are cycles 64 to
127.

| Corner | Read | Cycle | Word | Data | Bit (column) | Value | Split (mV) | Read before (word, position, data) | Its bit | Opposite | Last read of the column (word, bit) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | least split | 85 | 2 | 7 | 1 (6) | 1 | 317.3 | 18, 2, 1 | 0 | yes | 18, 0 |
| tt | least on column 15 | 100 | 23 | d | 3 (15) | 1 | 349.2 | 4, 0, 3 | 0 | yes | 43, 1 |
| ss_cold | least split | 79 | 35 | a | 1 (7) | 1 | 252.9 | 33, 1, b | 1 | no | 15, 1 |
| ss_cold | least on column 15 | 119 | 27 | 6 | 3 (15) | 0 | 285.7 | 8, 0, e | 1 | yes | 31, 0 |
| ff_hot | least split | 75 | 15 | a | 1 (7) | 1 | 330.7 | 52, 0, 4 | 0 | yes | 51, 1 |
| ff_hot | least on column 15 | 119 | 27 | 6 | 3 (15) | 0 | 364.1 | 8, 0, e | 1 | yes | 31, 0 |
| sf_hot | least split | 113 | 55 | 7 | 0 (3) | 1 | 266.3 | 7, 3, a | 0 | yes | 7, 0 |
| sf_hot | least on column 15 | 119 | 27 | 6 | 3 (15) | 0 | 296.9 | 8, 0, e | 1 | yes | 31, 0 |
| fs_cold | least split | 84 | 18 | 1 | 0 (2) | 1 | 304.6 | 1, 1, c | 0 | yes | 10, 0 |
| fs_cold | least on column 15 | 117 | 31 | 4 | 3 (15) | 0 | 339.1 | 44, 0, 1 | 0 | no | 55, 0 |

The least split hardly depends on the history. The five least at tt
(317.3 to 317.5 mV) and at ss_cold (252.9 to 254.8 mV) are all reads of 1,
with and without an opposite value before them, on columns 2 to 13. Column 15,
beside the replica column, keeps 32 to 35 mV more than the least at every
corner. The checkerboard of `readwrite`, run with `signoff sim` on the same
circuit, finds the same least split within
0.7 mV at tt, ss_cold, ff_hot and sf_hot (317.0, 252.8, 330.7 and 267.0 mV)
and 5.8 mV lower at fs_cold (298.8 mV), so the history that CI runs is as
hard as any of the 64 random reads.

The reads of column 15 that went wrong before the replica bitline was
shielded (Design review, Fourth review, T9) were found with inputs that change
at the falling edge, which leaves them quiet through the access. To rule out
the input timing as the reason that every word is now right, `make
random_words RANDOM_BENCH=random_words_falling` runs the same operations with
that timing (`benches/random_words_falling.sp`, into
`build/random_words_falling/`). It was run at tt and ss_cold at the commit "Add
a variant of the random words bench whose inputs change at the falling edge,
run by make random_words RANDOM_BENCH=random_words_falling", with the same
array and periphery:

| Corner | Words right | Failing words | `split_mv` | `sae_split_mv` | `access_ns` | Least split on column 15 (mV) |
|---|---|---|---|---|---|---|
| tt | 64 of 64 | none | 314.2 | 607.5 | 1.902 | 348.1 |
| ss_cold | 64 of 64 | none | 253.4 | 438.6 | 2.865 | 287.6 |

The least split moves by 3.1 mV at tt and 0.5 mV at ss_cold between the two
timings, and lands on another read (word 55, bit 0, at tt and word 41, bit 0,
at ss_cold, each a read of 1 after a read of 0 on the same bit).

To check a change of the deck in a few minutes, `tclsh scripts/random_words.tcl
FOLDER 8` types out the first 8 writes and the reads of their words (16
cycles). Run it in a copy of the project, with the copy's `tran` cut to the
stop time in the stimulus' third line.

### Worst read under mismatch

`make sense_read_mc` runs the model bench's four cycles (write 63 as `0101`
and 59 as `1010` over a background of 0, then read both) on the whole macro
with the kit's mismatch on every device: cells, bitlines, column mux, sense
amplifiers and output latches, replica column and the timing chain. The
array is the extracted layout and the periphery its schematic. Its run at
ss_cold, the corner of the smallest split, with 40 fixed seeds at the commit
"Add make sense_read_mc, the model bench's worst read on the whole macro with
mismatch on every device, with its own rowless bench, stimulus generator and
summary" read all 80 words right. The least latch split where `sae` reaches
the tail's level, over both reads and all four bits, was 210.2 mV (seed 6),
and the samples' least splits ranged up to 282.6 mV with a sigma of 17 mV,
against 254.7 mV from the same deck without mismatch (`signoff sim
signoff/sram64x4.toml sense_read_mc --corner ss_cold --samples 0`). Their
read access lay between 2.828 and 2.906 ns. The run is a check of the design
and gates nothing.

## Model and self-test

The rows of the model and the self-test logic come from the same CI run. The
last column names an earlier run that gave the same figure.

| Row | Bench | Limit | Figure | Source | Earlier run |
|---|---|---|---|---|---|
| `model_access_agreement` (%) | model | at most 15 at every corner | 0.98 / 0.64 / 0.93 / 1.02 / 0.45 at tt / ss_cold / ff_hot / sf_hot / fs_cold | model against the extracted array and schematic periphery | the model bench at the commit "Regenerate the model parameters with the latch-node split and the offset of the read path" |
| `march_cosim_tt` | march_cosim | at least 1 | 1 | controller in d_cosim, extracted array, schematic periphery | none on the shielded array |
| `bist_bench` (failures) | bist_bench | at most 0 | 0, and 30 of 31 injected faults raised `bist_fail` | model at ss_cold | `signoff sim ... bist_bench` at the commit "Merge the timed model, its command bench, the alias check and the sense enable fault" |
| `bist_reset` (unknown outputs) | bist_reset | at most 0 | 0 | RTL | `signoff sim ... bist_reset` at the commit "Merge the self-test logic's OpenROAD flow, the datasheet plots and the datasheet draft" |
| `bist_setup_slack` (ns) | bist_flow | at least 0 | 4.71 | routed sky130_fd_sc_hd block | `signoff sim ... bist_flow` at the same commit |
| `bist_hold_slack` (ns) | bist_flow | at least 0 | 0.15 | routed block | the same run |
| `bist_route_violations` | bist_flow | at most 0 | 0 | routed block | the same run |
| `bist_area` (um2) | bist_flow | reported | 2,074 | placed cells | the same run |

### Timed model

`model/sram64x4.sv` is a timed model of the macro for logic simulation in
Icarus (`iverilog -g2012`). It has the macro's pins and one more output,
`standby_ua`, the standby current of its corner as a real number. Give it one
corner's parameter file with `+sram64x4_params=model/params/CORNER.txt`. These
files are written by the `model` bench and copied into `model/params/` by
`make model_params`. A missing file, a missing, repeated or unknown key, or a
line that cannot be parsed stops the simulation with `$fatal`. The memory
starts unknown.

A read drives `dout` after the sum of three segments: `clk` to `wle`, `wle`
to `sae` through the dummy word line and the replica column, and `sae` to
`dout` into 10 fF. A write or a disabled cycle leaves `dout` as it was. If the
corner's split, taken on the latch nodes where `sae` brings the tail to its
level, is below 6.4 times the sense offset sigma plus 30 mV, every read
returns an unknown word. An input that changes inside the
window of 0.5 ns on either side of the rising edge, or an unknown `cen`,
`wen` or `addr` at the edge, spoils that cycle: a read returns an unknown word
and a write leaves the addressed word unknown (every word, if the address is
unknown).

| Corner | `clk` to `wle` (ns) | `wle` to `sae` (ns) | `sae` to `dout` (ns) | Model access (ns) | Transistor access (ns) | Error (%) | Latch split (mV) | Split needed (mV) | Offset sigma (mV) | Standby (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9422 | 0.5606 | 0.3792 | 1.882 | 1.901 | 0.98 | 317.00 | 89.43 | 9.286 | 0.00477 |
| ss_cold | 1.3861 | 0.8423 | 0.6078 | 2.836 | 2.854 | 0.64 | 254.67 | 90.05 | 9.383 | 0.00394 |
| ff_hot | 0.7234 | 0.4257 | 0.2756 | 1.425 | 1.438 | 0.93 | 329.40 | 86.89 | 8.890 | 0.08961 |
| sf_hot | 1.1882 | 0.7158 | 0.4965 | 2.401 | 2.426 | 1.02 | 268.54 | 89.61 | 9.315 | 0.01307 |
| fs_cold | 1.1173 | 0.6948 | 0.4855 | 2.298 | 2.308 | 0.45 | 306.70 | 90.23 | 9.411 | 0.00393 |

The table comes from the model bench at the five corners (`signoff sim
signoff/sram64x4.toml model`, which `make model_params` runs) at the commit
"Regenerate the model parameters with the latch-node split and the offset of
the read path", and the clean-clone CI run named above gave the same figures.
The model access is the model's, in Icarus. Every other column comes from the
transistors, with the drawn array extracted and the periphery on its
schematics. The model reads 0.5% to 1.0% fast. The standby figure is that of
the `standby` bench's own deck at the corner (the higher of the two parked
clock levels after 10 us each).

The `model` bench runs four cycles on the whole macro at its corner (write
word 63 as `0101`, write word 59 as `1010`, read 63, read 59, over a
background of 0, with the inputs switching as in the checkerboard benches).
Every bit of the read of 59 is the opposite of the read before it on its sense
amplifier, and bit 3 lies in column 15, beside the replica bitline. `clk` to
`wle`, `wle` to `sae` and the split come from the read and bit with the least
latch split (the read of 59, bit 1, at four corners and the read of 63, bit 2,
at fs_cold). `wle` to `sae` runs to `sae`'s 50% point. `sae` to `dout` comes
from a run of the sense amplifier and output latch alone, with the sense
inputs' split at `sae`'s 50% point of the same read, the offset sigma from
the 40 fixed-seed samples of `sense_offset`, and the standby current from the
`standby` deck. The bench writes the parameter file, runs the same four
cycles on the model in Icarus, and prints the error of the model's slower
read against the slower read on the transistors (clock to the last bit of
`dout`). It stops and prints an error of 1000 % as soon as the transistors
read a wrong word, or when the latch split is below 30 mV, since the model
then gives x at any offset sigma.

The benches' 16-word checkerboard was run on the model with each single
address bit tied to 0 and to 1 (`make model_aliases`). It catches only
`addr[2]`, at either level:

| Alias | Why the checkerboard misses it |
|---|---|
| `addr[0]` or `addr[1]`, tied to 0 or 1 | The pattern has one word a row, so no two of its words land on one cell. Each word is written and read through the same wrong cell. |
| `addr[3]` or `addr[4]`, tied to 0 or 1 | Rows that differ in this bit use different column positions, so no two words share a cell. |
| `addr[5]`, tied to 0 or 1 | Words that then share a cell (0 and 32, 4 and 36, and so on) sit in rows of the same parity, so they hold the same data in both passes. |

The March C- of `march_cosim` and `bist_bench` writes and reads every word of
its range, so it covers these aliases.

### Self-test

`rtl/sram64x4_bist.sv` places the March C- controller of `rtl/march_c.sv` in
front of the macro. With `test_mode` low the functional pins pass straight to
the macro. With `test_mode` high and `bist_start` raised, the controller runs
{up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)} over the 64
words with data 0000 and 1111, one operation a cycle. Its outputs to the
macro are launched on the falling edge of `clk`, and it compares `dout` at
the rising edge after the macro registered the read. `bist_done` rises 641
cycles after the start, and `bist_fail` is high if any read was wrong.

| Pin | Direction | Function |
|---|---|---|
| `test_mode` | in | Selects the controller. Low holds it idle and clears `bist_done` and `bist_fail`. |
| `bist_start` | in | Starts a test at the next rising edge while the controller is idle. It must fall after `bist_done` before another test can start. |
| `bist_done` | out | High once the last read has been compared, until the next start. |
| `bist_fail` | out | High once any read has differed from the expected word, until the next start. |
| `rst_n` | in | Asynchronous reset, active low. |

`bist_bench` runs the wrapper at 50 MHz around the model with the ss_cold
parameters. The clean run must end with `bist_done` high and `bist_fail`
low, and every operation that the macro registers must equal a reference list
that the bench builds from the March C- definition. The bench's own memory
(bench code, not the model) then injects the 31 faults of
`tests/cases/bist_faults.txt` one at a time: stuck-at 0 and 1, rising and
falling transition faults, address-decoder faults, and inversion, idempotent
and state coupling faults with the victim above and below the aggressor, for
both directions of the aggressor's transition. 30 of the 31 raise `bist_fail`.
The miss is listed in the case file and printed by the bench:

| Case | Why March C- misses it |
|---|---|
| `no_cell_reads_last` (word 33 reaches no cell, and its read leaves `dout` unchanged) | Every read of a March C- element after its first expects the value that the read before it returned, so an address inside the range whose read holds the last output passes. |

`bist_reset` runs the controller and the muxes alone in Icarus and counts
every unknown or floating output after reset, in test mode and in functional
mode. `march_cosim` runs the same wrapper, compiled by Icarus with eight
words, inside ngspice through d_cosim (`simulation="ivlng"`), driving the
macro on transistors through the benches' 1 kOhm pins with 200 ps edges.
Eight words cover rows 0 and 1 at all four column positions. The run and a
second one with one cell shorted to the supply, which fails as it must, are
recorded in `doc/march_cosim.md`.

`make bist_flow` takes the wrapper alone through the kit's stock OpenROAD
flow on sky130_fd_sc_hd at 50 MHz, with CORNERS = slow fast (ss at 1.60 V and
100 C, ff at 1.95 V and -40 C) and a 5% derate on every delay. The macro's
pins are ports: the outputs to the macro must hold from 0.5 ns before to
0.5 ns after the rising edge, and `dout` arrives after the slowest corner's
model access time for setup and the fastest corner's for hold. The worst
setup and hold paths are the recovery and removal of `rst_n`. The paths from
`dout` keep 16.00 ns of setup slack and 1.55 ns of hold slack.

### Planted faults

Each is a patch that `signoff run` applies to a copy of the project. The
first lines of each patch say that it is a deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/row_driver_short_pullup.patch` | every word-line driver given a pull-up of minimum length, which leaks in standby | `standby_leakage` |
| `tests/faults/sense_enable_from_dummy_wordline.patch` | the `sae` gates fed from the dummy word line instead of the replica detector, so `sae` fires before the split is valid | `model_access_agreement`: the model bench stops at the first wrong word on the transistors, or at a latch split below 30 mV, and prints an error of 1000 % |
| `tests/faults/array_shifted_contact.patch` | a shifted contact in the array's layout script | DRC in `signoff/sram_array.toml` |
| `tests/faults/march_element_order.patch` | down(r0,w1) run in ascending order | `bist_bench`, through the operation trace and two coupling faults |

## Layout

![Drawn layout of sram_array](doc/sram_array_layout.png)

The picture is drawn from the layout by `make layout_png`
(`scripts/layout_png.py`). `signoff run signoff/sram_array.toml` passes DRC
with zero errors in both the kit's KLayout deck and Magic's rules, matches
every cell in LVS, extracts them, and holds the array's leakage at ff_hot to
0.0068 uA (at most 1.2 uA, the array's share of the standby budget).

| Item | Figure |
|---|---|
| Cell pitch | 5.38 x 2.72 um, 14.63 um2 (19.41 um2 over the bounding box, with the shared well and tap edges) |
| Array with replica column and dummy row | 92.56 x 46.24 um, 4,280 um2 (signoff's figure 4,357.7 um2) |
| Bitline wiring (bl7, blb7) | 7.5 fF, 8.4 fF |
| Word-line wiring | 25.5 fF; metal 2, about 41 ohm across the row |
| Dummy word-line wiring | 19.1 fF; about 44 ohm to the pulling cell |
| Replica bitline wiring | 8.4 fF, 0.08 fF of it to `bl15` |
| `bl15` wiring, beside the shield | 8.6 fF |

The capacitances are wiring only, from signoff's extraction; gates and
junctions come from the device models. Both halves of the cell are one
drawing moved sideways, never mirrored, so that the pairs match in
orientation. The array mirrors rows and columns so that bitline contacts,
substrate taps and supply diffusions are shared. Word lines run across each
row in metal 2 and bitlines down each column in metal 1. The replica column
sits at the far end of every row, with its own gates (the top one on `dwl`,
the rest on ground). A grounded metal 1 track runs down the boundary between
column 15 and the replica column, tied to the ground rail of every row, so
that the replica bitline's fall before `sae` does not reach `bl15` (0.077 fF
of coupling left, against 1.58 fF without it). The dummy row at the top
carries `dwl` across all 16 columns over 32 access gates whose bitline
contacts are left out.

## Using it

You need the SKY130 kit under `$PDK_ROOT`, xschem, Magic, ngspice (with its
d_cosim shim for Icarus), Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6, GNU make and `signoff`,
the project's sign-off tool. `signoff` judges the
project and is not part of it. Its last line is the verdict.

Only SIGNOFF PASS is signed off.

SIGNOFF OPEN means that everything that failed is in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists every leaf cell from xschem, types out the generated sources, and runs the `readwrite` bench at tt, ending with its figures. |
| `make layout` | Draws the bit cell, the dummy and replica cells and the array from their Magic scripts into `build/layout/`. |
| `make test` | Runs the project's own tests (margin, bound and measurement code, stimulus, netlists, the model, the self-test benches' scripts, the flow's and the plots' readers) and ends with `N passed, N failed`. |
| `make margins_300` | Runs 300 fixed-seed samples of `butterfly` at sf_hot and ff_hot and prints mean, sigma, mean minus 6.4 sigma and its lower 95% bound, the lower end of the Student's t interval of the mean less 6.4 times the upper end of Bonett's interval of the sigma, after E. Baravelli, L. De Marchi, N. Speciale, "VDD scalability of FinFET SRAMs: Robustness of different design options against LER-induced variations", Section 3.2. About 3 minutes. |
| `make sense_read_mc` | Runs the model bench's worst read on the whole macro with mismatch on every device, 40 fixed seeds at ss_cold (`SENSE_READ_MC_CORNER=C` picks another corner), and prints each sample's least latch split and read access and the number of wrong reads. About 35 minutes on 2 free cores. |
| `make active_blocks` | Runs the active stimulus at tt on a copy of the top netlist with a supply for each block, prints each block's current, and runs it again at `reltol=1e-4`. About 10 minutes. |
| `make random_words` | Writes seeded random data into all 64 words and reads them back, at the corners of `RANDOM_CORNERS` (all five unless you give a list), at most `RANDOM_JOBS` at once, then prints the table of `make random_words_summary`. About 40 minutes a corner on one core. |
| `make random_words_summary` | Prints one table over every corner folder in `build/random_words/`. |
| `make crossings` | Runs `butterfly` and `sense_offset` at the seven crossings of the ranges, `standby` at the two fast ones, and `readwrite` at the slowest and fastest. About 30 minutes on 8 cores; `doc/crossings.md` records a run. |
| `make layout_png` | Draws `doc/sram_array_layout.png` with the klayout module of `$PYTHON_EXE`. |
| `make model_params` | Runs the `model` bench at the five corners, two at a time, and copies each corner's parameter file into `model/params/`. About 30 minutes. |
| `make model_aliases` | Runs the checkerboard on the model with each address bit tied to 0 and to 1, and lists the aliases that it catches and misses. |
| `make march_cosim` | Runs `march_cosim` at tt, the March C- over eight words with the controller in d_cosim. About 22 minutes on one core. |
| `make march_cosim_forced` | Runs the same March with one cell shorted to the supply, which must print `passed = 0`. About 22 minutes; CI does not run it. |
| `make bist_flow` | Takes the self-test wrapper through the kit's OpenROAD flow and prints its slack, routing violations and area. About 90 s on 2 cores. |
| `make plots` | Runs `butterfly` at sf_hot (nominal), `make margins_300` and `readwrite` at ss_cold, then draws the datasheet's pictures into `doc/` with matplotlib and the klayout module, which it installs from PyPI into `build/plots/venv`. About 20 minutes. |
| `make off_current` | Prints the off current of single nfet_01v8 and pfet_01v8 devices at ff_hot, the figures that the sizing notes quote. |
| `signoff run signoff/sram64x4.toml` | The whole sign-off of the macro, every bench at every corner. |
| `signoff run signoff/sram_array.toml` | DRC, LVS and extraction of the drawn cells, the array's leakage, and the layout fault. |

## Pins

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | The rising edge registers the inputs and starts the access. The low phase precharges. |
| `cen` | in | Chip enable, active low. |
| `wen` | in | Write enable, active low. |
| `addr0` to `addr5` | in | Word address. `addr5` to `addr2` select the row and `addr1`, `addr0` the column position. |
| `din0` to `din3` | in | Write data. |
| `dout0` to `dout3` | out | Read data, held until the next read. |
| `vdd`, `vss` | supply | 1.8 V rail shared with the CPU logic. |

Inputs must be stable from 0.5 ns before to 0.5 ns after the rising edge. The
`readwrite`, `droop` and `disturb` benches drive every input with its level
only inside that window and with the other level outside it, so their rows at
each corner also show the window.

## Operation

The high phase of the clock is the access and the low phase the precharge.
`cen`, `wen`, `addr` and `din` are registered in twelve rising-edge
flip-flops, which share the clock generator's two phases (`clk_n` and
`clk_reg`). In an enabled cycle a delayed copy of the clock, `access`, turns
precharge off (`pch_b` high) and starts two enables. The dummy word-line
enable `dwle` follows four inverters later, opens the read mux of the
selected column position, and, in a read, raises the dummy word line. The
word-line enable `wle` comes later still, once the decode has settled; it
gates the four low predecode lines, and so the selected word line, and the
write driver enable `wre`. The write mux opens only in writes.

In a read, the selected cells discharge one bitline of every column, and the
sense nodes and the sense amplifiers' latch nodes follow through the read mux
and the isolation devices. The dummy word line runs across the drawn row like
any word line and then turns on one replica cell at the top of the replica
column, which pulls the replica bitline `rbl` down. The dummy word line rises
ahead of the real ones, and the one cell's current sets `sae` 0.14 ns
(ff_hot) to 0.30 ns (ss_cold) after the real word line, once the split has
built on the latch nodes. `sae` turns the sense latch's tail on and its
isolation devices off, the output latch drives `dout`, and the read word line
ends through `wle`. `dout` changes only in a read.

The latch starts to evaluate where `sae` brings its tail device to its
threshold (100 nA a square, 0.47 V at ff_hot to 0.68 V at ss_cold and
fs_cold), while the isolation devices still conduct. The benches therefore
take the split on the latch nodes at that instant, and the offset bench
refers the sense amplifier's offset to the same nodes and instant. Each
whole-macro deck finds the level from a probe of the tail device
(`benches/tail_on.spice`) ramped before the first clock edge.

The data register also switches in reads. The high-side hold stacks of the
column mux have their data gates at the supply and their `wre` gates at the
sense nodes, so a change of `wd` in a read does not reach `sbl` or `sblb`.

In a write, `wre` turns on the driver of the selected column through the
write mux, and the word line stays up for the whole high phase. The sense
outputs are held low in a write, because the written bitline drags the sense
node to about 0.8 V.

At the falling edge the word lines fall with `wle`, and precharge starts only
once `access` has fallen and, in a read, the dummy word line is down. A
disabled cycle raises no word line and fires no sense amplifier, and `pch_b`
stays low through it at either clock level, so the bitlines and sense inputs
never float in standby.

The array holds data 1 as `q` high. Bit b lives in columns 4b to 4b+3, and the
column position is `addr[1:0]`.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, one hand-kept schematic each. The notes beside the devices give the reasons for their sizes. |
| `spice/` | Hand-written assemblies (`sram_control`, `sram_decoder`, `sram_columns`, the top `sram64x4`) and the estimated wire loads. `sram_array.spice` (the array's schematic, which LVS compares) and `sram_array_ic.spice` (the storage nodes' initial conditions) are typed out by `scripts/sram_array.tcl`. |
| `layout/` | Magic Tcl scripts of the drawn cells and the array. `bitcell_parts.tcl` holds the geometry that the three cells share. |
| `benches/` | ngspice decks, one a bench. `scripts/stimulus.tcl` types out the checkerboard, active and disturb stimuli from `benches/pattern.txt` and `tcl/pattern.tcl`, and `scripts/random_words.tcl` the random words stimulus and its operation list; `inputs_fixed.spice` and `inputs_rail.spice` scale their logic levels to the inputs' high level. |
| `tcl/` | Measurement code run after a deck (butterfly margins, read, write, precharge and disturb figures, and the histories of the random words reads) and the margin bounds of `make margins_300`. |
| `scripts/` | The generators named above, `block_supplies.tcl` for `make active_blocks`, `margins_300.tcl`, the command benches (`model_bench.tcl`, `bist_bench.tcl`, `bist_reset.tcl`, `bist_flow.tcl`), `model_aliases.tcl`, `random_words_summary.tcl`, and the picture scripts `datasheet_plots.py` and `layout_png.py`. |
| `model/` | The timed SystemVerilog model and, in `params/`, the parameter files that `make model_params` writes. |
| `rtl/` | The March C- controller and the self-test wrapper, synthesisable SystemVerilog. |
| `tb/` | The Icarus testbenches of `bist_bench` and `bist_reset`, and the bench's faulty memory. |
| `flow/` | Settings, constraints and the port-path report of the OpenROAD flow. |
| `tests/` | tcltest files, their inputs in `tests/cases/`, and the planted fault patches in `tests/faults/`. |
| `doc/` | The datasheet with its pictures, the design review, the log of design failures, the crossings and the record of the d_cosim runs. |

## Run time

Every whole-macro run simulates about 2,600 transistors, 1,728 of them in the
extracted array. A write cycle takes about 240 time points and a read about
295, some 1,400 Newton iterations a cycle, with the tightened truncation test
that the sense point needs. In the clean-clone CI run named under Results,
`.ci/run` printed the core-seconds of every bench beside its table, 37,540 in
all, half of them in `droop` and `readwrite`. `signoff run
signoff/sram64x4.toml` took 5,451 s and the whole CI 5,526 s on 8 cores, past
the 30 minutes that CI aims at, and two cores would need over five hours for
the bench runs alone. With every core busy a `readwrite` or `droop` run
took up to 2,384 s here, and a `droop` run passed its 40 minutes on the
machine where CI lands, so those benches and the two disturb benches have 60
minutes each. Design failures, "CI over its 30 minutes", gives the table of
that run, the cost of a cycle, the order in which `signoff` starts the
benches, and the attempts at a cheaper cycle. Each attempt saved a few percent
or moved the latch split, the access or single reads past the stated
tolerance, so the run time stays open in `signoff/pending`.
