# sram64x4 datasheet

sram64x4 is a 64-word by 4-bit single-port static RAM hard macro on SKY130
for a microcontroller's scratchpad. It takes the place of a flip-flop register
file and runs from the CPU logic's own rail at a 50 MHz clock. The 256 bit
cells form a 16 by 16 array of 6T cells drawn under the ordinary logic rules,
with a replica column that times the sense amplifiers. The periphery holds a
static row decoder, PMOS precharge, a 4:1 column mux with write drivers and
latch sense amplifiers. A March C- self-test controller, `sram64x4_bist`,
sits beside the macro behind a test-mode pin, so that a production tester can
check every cell without scan.

The macro holds no feedback amplifier and no self-biased block, so no
stability or start-up run applies to it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | The rising edge registers the inputs and starts the access. The low phase precharges. |
| `cen` | in | Chip enable, active low. |
| `wen` | in | Write enable, active low. |
| `addr0` to `addr5` | in | Word address. `addr5` to `addr2` select the row, `addr1` and `addr0` the column position. |
| `din0` to `din3` | in | Write data. |
| `dout0` to `dout3` | out | Read data, held until the next read. Writes and disabled cycles leave it unchanged. |
| `vdd`, `vss` | supply | 1.8 V rail shared with the CPU logic. |

## Operating conditions

| Item | Minimum | Nominal | Maximum |
|---|---|---|---|
| Supply `vdd` | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -40 C | 25 C | 85 C |
| Clock | | 50 MHz | 50 MHz |

The sign-off simulates the macro at five corners, which pair each process
corner with one end of the supply and temperature ranges. A figure given at
fewer corners names them.
The runs at the combinations that the corners leave out are recorded in
"Crossings of the ranges".

| Corner | Process | Supply | Temperature | Wiring |
|---|---|---|---|---|
| tt | typical | 1.8 V | 25 C | nominal |
| ss_cold | slow | 1.62 V | -40 C | high R and C |
| ff_hot | fast | 1.98 V | 85 C | low R and C |
| sf_hot | slow n, fast p | 1.62 V | 85 C | nominal |
| fs_cold | fast n, slow p | 1.62 V | -40 C | nominal |

## Operation

The high phase of the clock is the access and the low phase is the
precharge. At the rising edge the macro registers `cen`, `wen`, `addr` and
`din`. In a read the selected word line rises, the selected cells pull one
bitline of each column down, and the sense amplifiers fire when the replica
column shows that the split has built up on the latch nodes. The output latches then
drive `dout`, which holds its value until the next read. In a write the
write drivers pull one bitline of the selected column low while the word line
is up for the whole high phase. A disabled cycle (`cen` high) raises no word
line, fires no sense amplifier and keeps the bitlines precharged.

Data 1 is stored as `q` high. Bit b is held in columns 4b to 4b+3, and
`addr[1:0]` selects the column within each group.

## Timing

Every input must be stable from 0.5 ns before to 0.5 ns after the rising
edge of `clk`, at every corner. The `readwrite` bench holds each input at
its level only inside that window, so its results also show that the window
is enough. The `droop` and disturb benches change each input 0.5 ns after the
edge before its cycle, so they show the hold side, in `droop` and
`disturb_droop` under a drooping supply.

The access time runs from the rising clock edge to `dout`, over the slowest
read of the checkerboard pattern (16 words covering every row and column
position, written and read, then inverted). The transistor figures come from
the `readwrite` bench on the extracted array with the periphery on its
schematic, in the sign-off run named in the last section. The model's access
is the sum of the three segments in its parameter files. The model bench
compares it with a read of its own on the transistors (the same netlists, at
most four cycles), and the error is taken against that read.

| Corner | Slowest read of the pattern on transistors (ns) | Model (ns) | Model bench read on transistors (ns) | Model error (%) |
|---|---|---|---|---|
| tt | 1.903 | 1.882 | 1.901 | 0.98 |
| ss_cold | 2.856 | 2.836 | 2.854 | 0.64 |
| ff_hot | 1.441 | 1.425 | 1.438 | 0.93 |
| sf_hot | 2.427 | 2.401 | 2.426 | 1.02 |
| fs_cold | 2.314 | 2.298 | 2.308 | 0.45 |

The model must agree with the transistors within 15% at every corner.

The specification allows at most 4 ns at the worst corner as a stretch goal,
and the hard limit is half the period. With a 180 mV supply droop at every
word-line rise (the `droop` bench, run with device bypass) the access grows to
4.283 ns at ss_cold and every word still reads back right, with a least latch
split of 200.3 mV.

![One read at ss_cold](read_cycle_ss_cold.png)

The plot shows the second read of the checkerboard at ss_cold, the first in
which every bit of `dout` moves: the word line of row 1, the sense amplifier
inputs of bit 0 (`sbl0`, `sblb0`) and its latch nodes (`latch0`, `latchb0`),
the sense enable `sae` and `dout0`. The dotted line marks `sae` reaching the
level at which the latch's tail device starts to conduct (0.676 V at
ss_cold), where the latch nodes hold 299.0 mV, and `dout0` crosses half the
supply 2.80 ns after the clock. The latch then pulls `sbl0` down through the
isolation devices, which still conduct. The run comes from `make plots` at
the commit "Record the cost of a cycle, the attempts at a cheaper one, the
early stop of the sense enable fault and the estimate of the whole CI" and
read 16 of 16 words at ss_cold, with a least latch split of 252.8 mV and an
access of 2.856 ns over the slowest read.

## Supply current

The currents are those of the macro alone. The self-test logic is not
included.

| Item | Condition | Figure | Limit |
|---|---|---|---|
| Standby | ff_hot, chip disabled, clock stopped, the higher of its two levels | 0.0896 uA | at most 2 uA |
| Standby | ff_hot, clock stopped high | 0.0896 uA | at most 2 uA |
| `dout` drift in standby | ff_hot, 20 us at either clock level | 0.0000025 mV | at most 50 mV |
| Active | tt, reads and writes alternating at 50 MHz, every address and data pin moving each cycle | 117.61 uA | at most 150 uA |

The input registers power up in random states, so the standby figures hold
once a rising edge of `clk` has registered `cen` high. If you hold `clk` high
from power-up and give it no edge, the macro can sit in an access and draw
more than the 2 uA standby limit.

Of the active current, the control block draws 55.76 uA, precharge 27.30 uA,
the decoder 20.56 uA, the sense amplifiers and output latches 9.36 uA, the
column mux and write drivers 4.63 uA and the array 0.01 uA (`make
active_blocks` at tt).

## Noise margins

The read static noise margin is the smaller square inscribed in the two
lobes of the read butterfly, with both bitlines high. The write margin is the
largest square in the single lobe of the write butterfly. Both are taken on
the extracted bit cell at 1.62 V.

![Read and write butterflies at sf_hot](butterfly_sf_hot.png)

sf_hot is the worst corner for the read margin. The plot shows the cell
without mismatch there, with a read SNM of 322.3 mV and a write margin of
697.6 mV.

Over 40 fixed-seed mismatch samples at each corner:

| Corner | Read SNM mean (mV) | Sigma (mV) | Write margin mean (mV) | Sigma (mV) | Latch split (mV) | Sense offset sigma (mV) | Sense margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 374.5 | 5.41 | 703.7 | 7.58 | 317.0 | 9.29 | 257.6 |
| ss_cold | 396.6 | 5.62 | 712.4 | 7.85 | 252.8 | 9.38 | 192.7 |
| ff_hot | 346.8 | 5.38 | 695.7 | 7.36 | 330.7 | 8.89 | 273.8 |
| sf_hot | 316.6 | 5.48 | 697.4 | 7.43 | 267.0 | 9.31 | 207.4 |
| fs_cold | 426.6 | 5.49 | 706.9 | 7.63 | 298.8 | 9.41 | 238.6 |

The design goals take the mean less 6.4 sigma at the worst corner. The
latch split is the least over the 32 reads and four bits of the checkerboard
(`readwrite`), taken on the sense amplifier's latch nodes where `sae` brings
its tail device to 100 nA a square, the instant at which the latch starts to
evaluate. The offset comes from `sense_offset`, which refers it to the same
nodes and instant on the macro's own read path: a real cell discharging the
bitline, the read before it of the opposite data on the same sense amplifier
from another column position, and `sae` from the macro's replica timing. The
sense margin is the latch split less 6.4 times the offset sigma.

| Goal | Worst corner | Figure | Required |
|---|---|---|---|
| Read SNM, mean - 6.4 sigma | sf_hot | 281.5 mV | at least 90 mV |
| Write margin, mean - 6.4 sigma | sf_hot | 648.6 mV | at least 150 mV |
| Sense margin | ss_cold | 192.7 mV | at least 30 mV |

Two runs outside the sign-off check the read beyond the checkerboard, on the
extracted array and the schematic periphery. Random data written into all 64
words in one shuffled order and read back in another (`make random_words`,
seed 1) read every word right at all five corners, with a least latch split
within 0.7 mV of the checkerboard's at four corners and 5.8 mV above it at
fs_cold. The model bench's read of word 59 after word 63, with the kit's
mismatch on every device of the macro (`make sense_read_mc`, 40 fixed seeds
at ss_cold), read all 80 words right with a least latch split of 210.2 mV.
Random words, "Results", and Monte Carlo runs, "Worst read under mismatch",
name the commits of both runs.

A 40-sample estimate of sigma is itself uncertain, so the margins were also
run over 300 fixed-seed samples at the two corners that bound them. The lower
95% bound is the lower end of the Student's t interval of the mean less 6.4
times the upper end of Bonett's interval of the sigma, after E. Baravelli,
L. De Marchi and N. Speciale, "VDD scalability of FinFET SRAMs: Robustness of
different design options against LER-induced variations", Section 3.2.

| Corner | Margin | Mean (mV) | Sigma (mV) | Mean - 6.4 sigma (mV) | Lower 95% bound (mV) |
|---|---|---|---|---|---|
| sf_hot | read SNM | 317.51 | 5.38 | 283.11 | 279.49 |
| sf_hot | write margin | 697.57 | 7.30 | 650.86 | 645.46 |
| ff_hot | read SNM | 347.66 | 5.35 | 313.42 | 309.79 |
| ff_hot | write margin | 695.79 | 7.26 | 649.36 | 643.97 |

![Read SNM over 300 samples at sf_hot](read_snm_300_sf_hot.png)

## Area

| Item | Area | Source |
|---|---|---|
| Bit cell | 5.38 x 2.72 um, 14.63 um2 (19.41 um2 over its bounding box) | drawn layout |
| Array with replica column and dummy row | 92.56 x 46.24 um, 4,280 um2 | drawn layout |
| Periphery | about 1,900 um2, an estimate | schematic, see below |
| Self-test controller `sram64x4_bist` | 2,074 um2 of placed cells | OpenROAD flow on sky130_fd_sc_hd |

![Drawn layout of the array](sram_array_layout.png)

The array, its replica column and its dummy row are drawn in Magic from the
scripts in `layout/`, and the picture is drawn by `make plots` from the
layout that `make layout` writes. The periphery is not drawn yet. Its schematics hold 862 transistors (344 in
the control block, 182 in the decoder and 336 in the columns). The self-test
controller's routed block holds 1,966 transistors in about 4,400 um2 of core
at 47% utilization, or 2.2 um2 a transistor, and the estimate applies that
density to the periphery. The macro as a whole would then take about
6,200 um2, against about 10,000 um2 for the 64 by 4 flip-flop file that it
replaces.

## Self-test

The wrapper `sram64x4_bist` places a March C- controller in front of the
macro. With `test_mode` low the functional pins pass straight to the macro.
With `test_mode` high the controller drives the macro and the functional
pins are ignored.

| Pin | Direction | Function |
|---|---|---|
| `test_mode` | in | Selects the controller. Low holds the controller idle and clears `bist_done` and `bist_fail`. |
| `bist_start` | in | Starts a test at the next rising edge while the controller is idle. It must fall after `bist_done` rises before another test can start. |
| `bist_done` | out | High once the last read has been compared. It stays high until the next start. |
| `bist_fail` | out | High once any read has differed from the expected word. It stays high until the next start. |
| `rst_n` | in | Asynchronous reset, active low. |
| `clk`, `cen`, `wen`, `addr[5:0]`, `din[3:0]` | in | The macro's clock and functional pins. |
| `sram_cen`, `sram_wen`, `sram_addr[5:0]`, `sram_din[3:0]` | out | To the macro's input pins. |
| `sram_dout[3:0]` | in | From the macro's `dout`. |

The controller runs six march elements over the 64 words, one operation a
clock cycle: ascending write 0, ascending read 0 and write 1, ascending read 1
and write 0, descending read 0 and write 1, descending read 1 and write 0,
and ascending read 0. `bist_done` rises 641 clock periods after the edge
that sees `bist_start` (640 operations and the compare of the last read), or
12.82 us at 50 MHz.

The controller launches its outputs to the macro on the falling edge of
`clk`, half a period away from the edge at which the macro registers them.
It compares `sram_dout` at the rising edge after the read, one period after
the macro registered it.

The self-test logic is verified by three benches in the sign-off run named
in the last section:

| Bench | What it runs | Result |
|---|---|---|
| `bist_bench` | the wrapper around the timed model (ss_cold parameters), with its operation trace compared to a reference list, then 31 faults injected one at a time into a bench-side memory | 0 failures; 30 of the 31 faults raise `bist_fail` |
| `bist_reset` | the controller and the muxes alone, after reset, in test mode and in functional mode | 0 unknown or floating outputs |
| `march_cosim` | the wrapper in ngspice's d_cosim, driving the macro on transistors (extracted array) over eight words at tt | `bist_done` with `bist_fail` low |

The fault that March C- misses is an address inside the range that reaches
no cell and whose read leaves `dout` unchanged: every read of an element
after its first expects the value that the read before it returned.

In functional mode the wrapper's mux, with its input and output buffers, lies
between your logic and the macro. It adds 0.31 ns at the fast corner (early)
to 2.29 ns at the slow corner (late), 5% derate included, so your logic must
meet the macro's window at the wrapper's pins moved by those delays. The
flow assumes that the functional pins arrive at most 4 ns after the rising
edge and hold for at least 0.5 ns after it.

The controller was taken through the kit's OpenROAD flow (`make bist_flow`)
at a slow corner (ss, 1.60 V, 100 C) and a fast corner (ff, 1.95 V, -40 C)
of sky130_fd_sc_hd, with a 5% derate on every delay and the macro's pins
constrained as follows: its inputs held from 0.5 ns before to 0.5 ns after
the rising edge, and `sram_dout` arriving after the slowest corner's access
time for setup and the fastest corner's for hold. The model's parameter files
give 2.836 ns (ss_cold) and 1.425 ns (ff_hot). The worst paths below do not
pass through `sram_dout`, whose paths keep 16.00 ns of setup slack and
1.55 ns of hold slack.

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack | 4.71 ns (recovery of `rst_n` at the slow corner) | at least 0 |
| Worst hold slack | 0.15 ns (removal of `rst_n` at the fast corner) | at least 0 |
| Routing violations | 0 | 0 |
| Placed cell area | 2,074 um2 | reported |

## Model

The timed SystemVerilog model (`model/sram64x4.sv`) reads one parameter file
for each corner, `model/params/CORNER.txt`. The read access is the sum of the
three segments. A read whose latch split, where `sae` brings the sense
amplifier's tail to its level, falls below 6.4 times the sense offset sigma
plus 30 mV returns an unknown word.

| Corner | clk to `wle` (ns) | `wle` to `sae` (ns) | `sae` to `dout` (ns) | Access (ns) | Latch split (mV) | Offset sigma (mV) | Standby (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.9422 | 0.5606 | 0.3792 | 1.882 | 317.00 | 9.286 | 0.00477 |
| ss_cold | 1.3861 | 0.8423 | 0.6078 | 2.836 | 254.67 | 9.383 | 0.00394 |
| ff_hot | 0.7234 | 0.4257 | 0.2756 | 1.425 | 329.40 | 8.890 | 0.08961 |
| sf_hot | 1.1882 | 0.7158 | 0.4965 | 2.401 | 268.54 | 9.315 | 0.01307 |
| fs_cold | 1.1173 | 0.6948 | 0.4855 | 2.298 | 306.70 | 9.411 | 0.00393 |

The model bench measures each parameter on the transistors at its corner,
with the drawn array extracted and the periphery on its schematics, in two
reads in which every bit reads the opposite of the read before it on its sense
amplifier. The split and the first two segments come from the read and bit
of least latch split, `sae` to `dout` from the sense amplifier and output
latch alone at the sense inputs' split of that read at `sae`'s 50% point, and
the offset sigma from the 40 samples of the offset bench. Every split clears
the validity condition, 6.4 times the offset sigma plus 30 mV (at most
90.2 mV, at fs_cold), by at least 164 mV (at ss_cold).

## Where the figures come from

The model's figures are those of the model table and the model columns of
the timing table. Every other figure comes from transistors or from the flow.

| Figures | Run | Netlist |
|---|---|---|
| Function, access time, latch split, currents, 40-sample margins and offset, the model's error, the self-test rows | `signoff run signoff/sram64x4.toml` inside `.ci/run`, in a fresh clone of the commit "Enter the fifth review's cases V1 to V8, and list the drawn periphery and the macro's views as not built", which ended SIGNOFF PASS | extracted bit cell and array (capacitance only), schematic periphery with estimated wire loads |
| Current by block | `make active_blocks` at tt, at the commit "Record make crossings on the shielded array with its later sense enable" | extracted array, schematic periphery |
| 300-sample margins and their bounds | `make margins_300` at the commit "Merge the benches of the offset on the real column, the disturb runs, the drooping inputs and the fair active stimulus" | extracted bit cell |
| Cell and array areas | `make layout` and `signoff run signoff/sram_array.toml` | drawn layout |
| Plots | `make plots`, at the commit named in each plot's footnote | as each footnote says |
| Model parameters (`model/params/`) | the model bench at the five corners (as `make model_params` runs it) at the commit "Regenerate the model parameters with the latch-node split and the offset of the read path", equal to those of the CI run | model, with parameters from transistor runs on the extracted array and schematic periphery |
| Self-test controller | `bist_flow` in the same CI run, with the committed parameter files; port paths in `6_port_paths.rpt` of its reports | OpenROAD flow, routed |
| Periphery area estimate | transistor count of the periphery's netlists, and the placed block of `make bist_flow` | schematic |
