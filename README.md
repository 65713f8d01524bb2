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
inside `.ci/run`, in a fresh clone of the commit "Enter the fifth review's
cases V1 to V8, and list the drawn periphery and the macro's views as not
built". The bit cell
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
| access under droop (ns) | droop | none | 2.387 | 4.283 | 1.672 | 3.223 | 3.301 | printed, no row, faster setting |
| split under droop (mV) | droop | none | 279.5 | 200.3 | 306.9 | 233.8 | 254.2 | printed, no row, faster setting |
| `disturb_words` (words) | disturb | at least 4 | 4 | 4 | 4 | 4 | 4 | met, 26 of 26 reads |
| split in `disturb` (mV) | disturb | none | 316.4 | 253.9 | 329.4 | 268.0 | 306.8 | printed, no row, faster setting |
| `disturb_droop_words` (words) | disturb_droop | at least 4 | 4 | 4 | 4 | 4 | 4 | met, 26 of 26 reads |
| split in `disturb_droop` (mV) | disturb_droop | none | 278.5 | 198.7 | 303.6 | 233.7 | 252.4 | printed, no row, faster setting |
| `read_snm_mean_*` (mV) | butterfly | none, feeds the goal | 374.5 | 396.6 | 346.8 | 316.6 | 426.6 | measured on the extracted cell |
| `read_snm_sigma_*` (mV) | butterfly | none, feeds the goal | 5.41 | 5.62 | 5.38 | 5.48 | 5.49 | measured on the extracted cell |
| `write_margin_mean_*` (mV) | butterfly | none, feeds the goal | 703.7 | 712.4 | 695.7 | 697.4 | 706.9 | measured on the extracted cell |
| `write_margin_sigma_*` (mV) | butterfly | none, feeds the goal | 7.58 | 7.85 | 7.36 | 7.43 | 7.63 | measured on the extracted cell |
| `sense_offset_sigma_*` (mV) | sense_offset | none, feeds the goal | 9.29 | 9.38 | 8.89 | 9.31 | 9.41 | measured on the read path (extracted cells, schematic periphery) |
| `standby_leakage` (uA) | standby | at most 2 | | | 0.0896 | | | met |
| `standby_clock_parked_high` (uA) | standby | at most 2 | | | 0.0896 | | | met |
| `standby_dout_hold` (mV) | standby | at most 50 | | | 0.0000025 | | | met, over all four outputs |
| `active_current` (uA) | active | at most 150 | 117.61 | | | | | met, with every address and data pin moving each cycle |

`droop`, `disturb` and `disturb_droop` count words only, so they run at a
faster setting than `readwrite`: device bypass, and inputs that change once a
cycle as the input window of the edge before closes. Runs of the same decks at
both settings read the same words at every corner, and moved the printed
splits by at most 3.2 mV and the access by at most 5 ps (Design failures,
"Faster settings of the words-only benches").

The precharge margin takes `pch_b` as falling at 80% of the supply. At 90%
the drooping rail of the droop benches crossed that level by itself, and
their ff_hot runs printed -9.6 ns.

The goals, mean minus 6.4 sigma at the worst corner, from the same run: read
SNM 281.5 mV (at least 90), write margin 648.6 mV (at least 150), and sense
margin 192.7 mV (at least 30, the split at ss_cold less 6.4 times its
offset sigma). All three are met. Against the least split of any bench, 198.7
mV in `disturb_droop` at ss_cold with the supply drooping at every word-line
rise, the sense margin would be 138.6 mV.

That run ended SIGNOFF PASS for `signoff/sram64x4.toml`: its 18 binding
rows (12 locked, 6 from the design review) met at every corner they name,
the three goals met, and its three planted faults caught. `signoff/sram_array.toml` ended
SIGNOFF PASS as well, with its layout fault caught.

The active current of each block is recorded in
[Active current by block](doc/active_current.md). How `sense_offset` refers
the offset to the latch nodes, its sigma against the budget, the margins over
300 samples and the worst read with mismatch on every device are recorded in
[Monte Carlo runs](doc/monte_carlo.md). The random-data runs are recorded in
[Random words](doc/random_words.md).

### Model and self-test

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

The model's timing and figures at each corner, and the address aliases that
the checkerboard misses, are described in [Timed model](doc/model.md). The
self-test wrapper with its pins, its fault bench, its OpenROAD flow and the
planted faults of the sign-off are described in [Self-test](doc/self_test.md).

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
| `make crossings` | Runs `butterfly` and `sense_offset` at the seven crossings of the ranges, `standby` at the two fast ones, and `readwrite` at the slowest and fastest. About 30 minutes on 8 cores; [Crossings of the ranges](doc/crossings.md) records a run. |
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
`readwrite` bench drives every input with its level only inside that window
and with the other level outside it, so its rows at each corner also show the
window. The `droop` and disturb benches change each input once a cycle, as the
window closes after the edge before, so they show the hold side of the window
with the supply drooping.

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
junctions come from the device models. How the cells and the array are drawn,
with the shield beside the replica column, is described in
[Array layout](doc/layout.md).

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
| `doc/` | The datasheet with its pictures, the design review, the log of design failures, the crossings, the record of the d_cosim runs, the array layout, and the records of the random words, the Monte Carlo runs, the active current by block, the timed model, the self-test and the run time. |

## Run time

The clean-clone CI run named under Results took 4,373 s on 8 cores, within the
plan's budget of 5,400 s but past the 30 minutes that CI aims at, so its run
time stays open in `signoff/pending`. `.ci/run` prints the core-seconds,
Newton iterations and time points of every bench, and the counts of each
whole-macro run, which do not move with the machine's load. The time of each
`make` target is given in its row under Using it. [Run time](doc/run_time.md)
records the run's table and the counts that the next step is held to, and
Design failures, "CI over its 30 minutes" and "Faster settings of the
words-only benches", records the attempts at a cheaper cycle.
