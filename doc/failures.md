# Design failures

Each entry gives what failed, the run that showed it, the cause and the fix.

## Bit cell read margin sigma over budget

The first-cut cell (pull-down 1.0/0.15, access 0.5/0.15, pull-up 0.42/0.5)
gave a read SNM sigma of 18.2 mV at sf_hot and 18.8 mV at fs_cold in the
butterfly bench (schematic, 40 samples, 1.62 V), against the 15 mV budget. The
means were fine (264 mV at sf_hot, write margin about 720 mV). The cause was
the threshold sigma of the minimum-length devices: 51.6 mV for the 0.5/0.15
access device and 20.8 mV for the 1.0/0.15 pull-down (40-sample runs at tt).
Both were moved to L = 0.25 (access 0.8/0.25, pull-down 2.0/0.25), which brings
their threshold sigma to 15.8 mV and 7.3 mV and the read SNM sigma to about
6 mV at every corner.

## Precharge fell before the last word line was down

In the control block's first bench (all five corners, schematic), `pch_b` fell
79 ps (tt) to 98 ps (ss_cold) before the last word line was below 10% of the
supply. A five-stage delay from the clock had been taken as longer than the
word-line fall, and it was not. `pch_b` is now also held high while the dummy
word line is high, which leaves at least 0.17 ns at every corner without
depending on a delay.

## Enable race at the rising edge

At ss_cold the three-stage delay that gates the clock with the registered
enable ended 0.14 ns before `cen_q` settled in an enabled-to-disabled cycle,
which could glitch `pch_b` and `wle`. The first cycle after a disabled one was
also 0.2 ns slow. The delay now has seven stages, with 0.14 ns to 0.22 ns of
margin at every corner.

## Periphery PMOS leakage at minimum length

Measured at ff_hot (1.98 V, 85 C), an off pfet_01v8 leaks 8.8 nA/um at
W = 0.42 and 52 to 57 nA/um at W = 1 when L = 0.15, about 1.5 nA/um at
L = 0.18, and 2 pA/um at L = 0.25 and W = 1 (93 pA/um at W = 0.42); the
single-device run is `make off_current`. The first-cut column periphery
drew 845 nA at ff_hot, 203 nA of it in each output latch, and 68 um of
word-line pull-up at L = 0.15 would have leaked about 3.9 uA, against the
2 uA limit. Every PMOS that sits off across the supply in standby now has
L = 0.25, and the column periphery leaks 2.5 nA.

## Sense amplifier did not resolve at the cold corners

In the first offset bench all 40 samples at ss_cold and fs_cold failed to
resolve. With latch PMOS of 2/0.5 both latch devices were near threshold at
1.62 V and -40 C, the latch stalled near 0.6 V, and both buffered outputs rose
to about 1.1 V, which would set and reset the output latch together. The latch
PMOS are now 4/0.15 and the buffer NMOS 2 um wide, so a 1 mV input resolves in
about 1.2 ns and the wrong output stays below 0.03 V.

## Write driver clamped the reading bitline

A write driver built from NAND2 outputs held the write bus at the supply in
reads, and since `csel` is high in reads too, it clamped the low bitline at
0.59 V and let the cell current flow for the whole high phase. The driver now
only pulls down, and the write bus is restored by PMOS stacks that conduct
only while every `csel` is low. A floating bus would not serve either, because
it is left at 0 V after a write and would share that charge onto the next
read's bitline.

## High bitline stayed low after a write

At ss_cold the cell pulls the high bitline of the written pair to 0.6 V
before it flips, and the bitline then stayed near 0.85 V for the rest of the
cycle. A hold device driven from `wre` now pulls that bitline back to the
supply through the read mux, about 2 ns after the word line rises.

## Write time depended on the solver tolerance

At ss_cold the write time came out 0.40 ns or 0.56 ns from decks that were
identical up to 31 ns. With `reltol=1e-4` both give 0.56 ns, so a bench that
measures write time needs the tighter tolerance.

## Active current over the limit

The first whole-macro run at tt drew 176.8 uA with writes and reads
alternating at 50 MHz, against 150 uA (`signoff sim ... active --corner tt`,
schematic). Split by block: control 82.5 uA, columns 72.6 uA, decoder
21.2 uA, array 0.5 uA. The word line stays up for the whole high phase, so in
every enabled cycle all 16 columns of the selected row discharge a bitline
fully and precharge restores it. The control block drives wide L = 0.25 PMOS
(chosen for leakage) in its clock tree, flip-flops and enable drivers.

The control was then resized (PMOS on switching paths at L = 0.18, smaller
flip-flops and clock buffers, a lighter `pch_b` and `wle` drive), and the
word line of a read now ends once `sae` has fired. The active bench then gave
149.8 uA at tt (control 56.1 uA, columns 72.3 uA, decoder 20.9 uA, array
0.5 uA), with 0.2 uA of margin. Ending the read word line saved almost
nothing in the columns, because a bitline at tt falls from 1.84 V to 0.45 V
within 0.35 ns of the word line, while `wle` to `sae` takes about 0.62 ns:
the sense inputs lag the bitlines through the PMOS read mux, so the replica
fires only once the bitline has swung fully. A read path that follows the
bitline closely, with a faster replica, is the way to real margin.

## Waveform times repeated after a breakpoint

Once the checkerboard stimulus held each input only inside its window, the
`readwrite` post script at ss_cold stopped with "time does not increase at
9.0070000e-07" (`signoff sim signoff/sram64x4.toml readwrite --corner ss_cold`,
schematic). After the breakpoint at the end of a hold ramp, ngspice takes
steps of a few fs, and the 8 significant digits of `numdgt=7` printed three of
them as the same time. The decks of `readwrite` and `droop` now print 12
digits; the post script still rejects any time that does not increase.

## Replica timing hidden behind gate delays

On the extracted array the first reworked read path still fired `sae` about
0.3 ns after the word line, at a split of 1.3 V on the bitline and 0.7 V on
the sense inputs (a three-cycle probe at tt). A cell discharges an extracted
bitline of about 20 fF at some 7 V/ns at tt, so the 0.2 ns from the replica
bitline through the detector, the enable gate and the `sae` driver alone
swings it by more than a volt. The dummy word line is now enabled four
inverters after the delayed clock, ahead of the real word lines, so that
those gate delays are spent before the real bitlines start, and four replica
cells set the rest.

## Sense inputs lagging the bitlines

With the read mux at 1 um and the latch at 4/0.5, the latch nodes lagged the
bitlines by hundreds of mV: at `sae` the sense inputs were split by 150 mV and
the latch nodes by 6 to 26 mV at tt, and a wider mux (3 um) gave a wrong read.
Two causes were found. The column selects were gated by `wle`, so the read
mux opened just as the word line rose and the sense nodes shared charge with
bitlines already kicked up by the word line. And the latch's input devices
loaded the mux and isolation devices heavily. The read mux now opens with the
dummy word-line enable, the mux and isolation devices are 2 um, and the latch
is 1.5/0.3 and 1.5/0.15.

## Replica split across the corners

With two pulling replica cells and a strong last stage in the dummy enable
chain, the split at `sae` ran from 110 mV at ss_cold to 276 mV at ff_hot, with
16 mV across the latch at ss_cold (three-cycle probes). The head start of the
dummy word line is a difference of gate delays, which grows faster than the cell
current falls at ss_cold. With four pulling cells and a plain last stage the
probes gave 188 to 266 mV at the five corners and 63 to 79 mV across the
latch, at `reltol=1e-4`.

## A read decided by the solver tolerance

At ss_cold the `readwrite` checkerboard read 6 of 16 words: in the fifth read
every bit of a word came out inverted although the sense inputs were split the
right way (`signoff sim ... readwrite --corner ss_cold`, extracted array). A
probe of the same cycles at `reltol=1e-4` put `sae` 30 ps earlier and read
right. At the default tolerance the `sae` edge itself was off by tens of ps,
which at that corner is tens of mV of split. The whole-macro read benches now
run at `reltol=1e-4`.

## Precharge under a write's word line

With the dummy word line raised only in reads, precharge in a write waits
only for the delayed clock. At ff_hot `pch_b` fell 72 ps after the word line
had dropped below 10% of the supply (three-cycle probe), against the 0.1 ns
that the precharge row asks. The enable gate's clock pull-down is now
0.42/0.5 and the hold gate's pull-ups 1 um, which start precharge later, and
the probes gave 186 ps at ff_hot and 264 ps at tt.

## Crowbar in the sense outputs during writes

In a write the written bitline pulls its sense node down to about 0.8 V
through the read mux, and the latch node behind the open isolation device
follows it for the whole high phase. The inverters that buffered the latch
nodes sat at that level and drew current for 9 ns of every write. They are
now NOR gates with `write`, and the sense block's current at tt with the fair
active stimulus fell to 10.8 uA (a run with a supply on each block).

## Operating point with a supply on each block

Zero-volt sources in series with each block's supply made the transient's
initial operating point stall in gmin stepping for over 10 minutes. The
per-block run now gives each block its own supply to ground, in a copy of the
top netlist that `scripts/block_supplies.tcl` types out.

## Layout of the array

Drawing the cell and the array met these, each shown by Magic's or KLayout's
DRC or by LVS in `signoff run signoff/sram_array.toml`, and each fixed in the
layout scripts:

- A substrate tap butted to the pull-down broke psd.5a/5b and diff/tap.3. It
  moved under the pull-down, 0.27 um clear of every gate, shared with the
  mirrored row.
- The moved tap then sat within 0.19 um of the word-line poly contact
  (licon.14, licon.9) and moved 0.1 um further.
- The n-tap at the cell corner was too tall for the well's enclosure
  (diff/tap.10) and is now 0.25 um tall.
- The bitline metal stopped at the cell edge while its shared contact
  straddled it (met1.4), and now runs 0.145 um past the edge.
- Magic's `load` reopened an older `.mag`, so a deleted shape was still drawn.
  Each script deletes its `.mag` first.
- Port labels on subcell metal made no ports of the array. Each label now sits
  on a piece of metal drawn in the array cell.
- The dummy row's ground rail stopped at column 15, so one device reached
  ground only through the substrate, which LVS refused. The rail now crosses
  the corner to the strap.

## No sense margin on column 15

A random-data write and read of all 64 words, run outside the project on the
landed netlists, read stored 1s on column 15 as 0 at tt, ss_cold and fs_cold.
Four-cycle probes of the model bench's read (write 63, write 59, read 63, read
59, with the sense amplifiers' latch nodes saved) showed why. At ff_hot `sae`
reached the tail device's threshold (0.466 V) only 46 ps after the read word
line's 50% point, and at that instant bit 3 held -18.0 mV on the latch nodes
while its sense inputs held +21.6 mV and the bench reported 133.5 mV at `sae`'s
50% point. Three things added up:

- The replica bitline fell by the whole supply in the 100 ps before `sae`, and
  its 1.58 fF of coupling pulled `bl15` 38 mV below `blb15` before the word
  line was up, the wrong way for a read of 1.
- Four pulling replica cells set `sae` so close to the word line that the
  split was still forming, and the latch nodes lag the sense inputs through
  the isolation devices, so the latch held an older, wrong-signed split.
- The data register switches in reads too, and each change of `wd` kicked
  `sbl` and `sblb` apart by up to 74 mV through the gates of the high-side
  hold stacks (ff_hot, 0.3 ns after the edge). Precharge restored them before
  the mux opened at ff_hot, but at ss_cold the review saw -76 mV only 0.85 ns
  before `sae`.

The split at `sae`'s 50% point hid all three, because between the tail's
threshold and that point the latch itself pulls one sense input down through
the isolation devices, which still conduct. `split_mv` is now the least
latch-node split at the instant `sae` brings the tail to 100 nA a square.

Each change was tried first on copies of the extracted netlist (the coupling
capacitor moved to ground for the shield, replica gates tied to ground for
fewer pulling cells). Latch-node split of bit 3 in the read of 59 at the
tail's threshold, ff_hot and ss_cold:

| Change | ff_hot (mV) | ss_cold (mV) | Access at ss_cold (ns) |
|---|---|---|---|
| hold stacks with data gates at the supply | -27.6 | 3.2 | 3.006 |
| and the replica bitline shielded | 37.6 | 53.6 | 2.733 |
| and three pulling cells | 63.6 | 79.4 | 2.738 |
| and two pulling cells | 127.1 | 130.8 | 2.760 |
| two pulling cells, isolation devices 3 um | 136.2 | 140.6 | 2.765 |
| two pulling cells, isolation devices 4 um | 140.7 | 153.0 | 2.783 |
| and one pulling cell | 348.8 | 285.0 | 2.837 |

Wider isolation devices gained little and load `sae`. The design takes the
hold stacks with their data gates at the supply, a grounded metal 1 track
between `bl15` and `rbl` on every row (extracted coupling 0.077 fF), and one
pulling replica cell, which puts the tail's threshold 135 ps (ff_hot) to
301 ps (ss_cold) after the word line in the probes. The first `readwrite` on
the changed layout (`signoff sim signoff/sram64x4.toml readwrite --corner tt`
at the commit "Measure the split on the latch nodes where sae brings the tail
to its threshold, from a probe of the tail device in each whole-macro deck,
and keep the sense inputs' split at sae apart") read 16 of 16 words with a
least latch-node split of 317.0 mV, 609.9 mV on the sense inputs at `sae`,
and an access of 1.903 ns (1.870 ns before).

## The offset search stopped on two samples at fs_cold

The first run of the model bench at fs_cold with the new `sense_offset` deck
(`signoff sim signoff/sram64x4.toml model`, five corners) stopped at seed 9:
its first two reads, 0.04 V of step apart, gave splits of -16.2 mV and
-14.9 mV, and the search fitted a split that rose with the step from that
difference, which lies within the 1 to 2 mV by which one read varies with
the time steps. The search now keeps the slope of its design until the steps
spread far enough to move the split by 5 mV. A run of `sense_offset` at
fs_cold then stopped at seed 30, whose first two reads sat on a flat stretch
of the split, so the search overshot and then spent its eight reads halving
the bracket, one read short of the 6 mV it must close to. The search may now
take twelve reads. With both changes all 40 samples resolved at each of the
five corners (`signoff sim ... sense_offset --corner C`), with a sigma of
9.29, 9.38, 8.89, 9.31 and 9.41 mV at tt, ss_cold, ff_hot, sf_hot and
fs_cold.

## CI over its 30 minutes

The clean-clone CI run at the commit "Enter the third review's cases and the
failures met on the read path and the layout" took 3,314 s on 8 cores. The
bench runs of `signoff run signoff/sram64x4.toml` summed to about 22,100 s
(elapsed time of each run, from the CI's table: `readwrite` 6,188 s, `droop`
6,380 s, `disturb` 3,387 s, `disturb_droop` 3,464 s, `sense_offset` 2,190 s,
the rest about 540 s), so even a perfect packing on 8 cores takes about
2,770 s. Three attempts, each a
run of `readwrite` at ss_cold against the same run at `trtol=1` (1,105 s of
analysis), compared over all 32 reads:

- A looser truncation test with device bypass: `trtol=2` took 732 s and
  `trtol=3` 611 s, but put `sae` up to 17 ps and 45 ps late and the split up
  to 28 mV and 70 mV higher, past the 10 ps that the tightened test holds
  against a run at `reltol=1e-5`. Not taken.
- Device bypass alone (`bypass=1` at `trtol=1`): 918 s, 17% less, with `sae`
  within 5 ps and the split within 10 mV of the plain run. This adds its own
  error to the sense point and would still leave CI at about 45 minutes. Not
  taken.
- `sense_offset` without its re-reading of the circuit at each step, and on
  a 3 ns window instead of 5 ns. Loading was not the cost: each of the eight
  transients takes about 1.2 s. The 3 ns window cut the run by a third, but a
  latch 0.25 mV from its trip point drove `dout` only at 2.46 ns at ss_cold,
  with about 0.2 ns for each factor e of the input, so a sample whose trip
  point fell within some 0.02 mV of a search step would not resolve. Not
  taken.

The next clean-clone run, at the commit "Report the current of each block
and the run time, and record the three attempts at a shorter CI", took
2,892 s with bench runs summing to about 19,200 s, on the same circuit and
decks. The run time stays open in `signoff/pending` with that figure.

### The cost of a cycle on the design with one pulling replica cell

The runs below are on the design of the commit "Measure the split on the latch
nodes where sae brings the tail to its threshold, from a probe of the tail
device in each whole-macro deck, and keep the sense inputs' split at sae
apart", with the array extracted and the periphery from its schematics, on the
shared machine with five to eight other runs beside them. At the decks'
settings a whole-macro run took 1,128 s to 1,221 s for 65 cycles (`readwrite`
at tt, ss_cold and ff_hot, `droop` at ss_cold) and 678 s to 700 s for 31
cycles (`disturb` and `disturb_droop` at ss_cold), that is 17 to 23 s a cycle.
The analysis time of one deck varied by up to 15% between runs with the same
iteration count, so compare attempts by their iterations and time points, or
time them side by side.

To see where a cycle goes, run the model bench's four cycles (write 63, write
59, read 63, read 59) in a copy of a `readwrite` run folder, with `rusage all`
in place of `rusage time`. At ss_cold the transient took 1,102 accepted and
375 rejected time points and 5,693 Newton iterations, each about 10 ms of
device evaluation and 2.5 ms of factoring. In the whole checkerboard at
ss_cold a write cycle holds about 240 accepted points and a read about 295.
The quiet phases, where the 0.5 ns step of `tran` caps the step, hold about 20
of them at two iterations each. The rest lie in the 3 ns after each clock
edge, at steps of 7 to 25 ps that the truncation test sets while the word
line, the bitlines, `sae` and precharge move. Each of the eight breakpoints of
a cycle (both ends of the two input ramps and the two clock ramps) restarts
the step at a tenth of the last one and at first order, which costs two or
three points more, about 8% of a cycle.

The operating point costs 11 s to 57 s of every whole-macro run (41 Newton
iterations at ss_cold, 42 at fs_cold, about 180 at tt, ff_hot and sf_hot,
where plain Newton gives up after 100 and gmin stepping finishes). ngspice
clears the matrix row of each of the 592 nodes with an `.ic` by looking up
every node of the circuit at every iteration of the operating point, about 0.3 s
an iteration here.

Every attempt was compared with the deck as it stands, read by read: the
access of every bit that moves, the latch split at the tail's level, the
sense-input split and `sae`, and the highest unselected word line and the
precharge margin of every cycle. The tolerance is the same words and reads,
the bench's split figures within 5 mV, access within 1%, unselected word line
within 5 mV, precharge margin within 10 ps and the tail level within 2 mV, and
each read's split within 5 mV and `sae` within 5 ps. At ss_cold a change of
nothing but the operating point's path (`option noopiter`, whose transient
starts from the same state within 1 pV on every saved node) moved single reads
by up to 11.7 mV of latch split, 15.5 ps of `sae` and 17.3 ps of precharge
margin in `readwrite`, `disturb` and `disturb_droop`, while the bench figures
moved by 1.8 mV and 1 ps at most. So at ss_cold a read may differ by that much
as long as the bench figures hold and the reads move by no more than 1 mV and
2 ps on average. At tt and ff_hot the same kind of change (`option itl1=1000`)
moved no read by more than 0.8 mV and 0.6 ps.

| Attempt | Run | Cost against the deck | Figures against the deck | Taken |
|---|---|---|---|---|
| Step cap of 1 ns (`tran 0.5n 100n 0 1n`) | four cycles, ss_cold | 5,515 iterations against 5,693 | tail level 2.6 mV lower, latch split up to 1.6 mV | no |
| Step cap of 2 ns | four cycles, ss_cold and ff_hot | 5% and 7% fewer iterations | tail level 7.4 mV and 4.8 mV lower, latch split up to 2.7 mV | no |
| Input and clock levels as B sources, `pwl(time, ...)` through the same corners, so with no breakpoints | four cycles, ff_hot | 5,358 iterations against 5,178, 372 rejected points against 336 | within 1.8 mV and 1.3 ps, precharge margin 8.7 ps | no |
| Raised-cosine edges between the same corners, as B sources | four cycles, ff_hot | 5,169 iterations against 5,178, analysis 17% longer | `sae` 10 ps earlier | no |
| `option minbreak=20p` and `60p` | four cycles, ss_cold | no time point changed | none | no |
| `option abstol=1e-10` | four cycles, ss_cold | 1% fewer iterations | latch split within 0.3 mV | no |
| `option noopiter` (gmin stepping at once) | operating point at each corner, then `readwrite` at tt, ss_cold and ff_hot and `droop`, `disturb` and `disturb_droop` at ss_cold | operating point 79 iterations at tt, ff_hot and sf_hot, 74 at ss_cold and 525 at fs_cold, about 60 s more in all over the five corners | identical at tt and ff_hot and in `droop`; at ss_cold it is the change that gives the scatter above | no |
| Device bypass (`bypass=1`) | the same six runs, and the four cycles at tt, ss_cold and ff_hot timed side by side | 16%, 15% and 4% less analysis time in the side-by-side runs, the same iterations | split of the model's read 4.8 mV higher at tt (5.3 mV on the sense inputs), single reads up to 5.5 mV at tt and 7.3 mV and 11 ps at ss_cold, other bench figures within 2.4 mV and 3 ps | no |

A longer step cap saves only the cheap points of the quiet phases, and the
tail probe's ramp in the first 18 ns is then sampled at the longer step, so
the level at which every split is taken is interpolated over 1 ns or 2 ns.
Without breakpoints the solver rejects more points than the restarts cost.
Device bypass lets a device skip its evaluation while its voltages move less
than the Newton tolerance, 1.6 mV on a latch node at 1.62 V. At tt, where the
deck holds single reads within 0.8 mV against itself, it moved the smallest
split of the model's read by 5.5 mV, an error of its own on the figure that
sets the sense margin and the model's validity.

### Planted faults and bench order

The sense enable fault (`tests/faults/sense_enable_from_dummy_wordline.patch`)
ran the whole model bench at five corners, about 550 s to 640 s of ngspice
each. The bench now stops and prints an agreement error of 1000 % as soon as
the transistors read a wrong word, or when the smallest-split read holds less
than 30 mV on the latch, since the model then gives x at any offset sigma.
Under the fault, in a patched copy run with `signoff sim ... model` at each
corner, the transistors read neither word right at tt, ss_cold, sf_hot and
fs_cold, and at ff_hot both words came out right with -1.1 mV on the latch.
The five corners took 119.5 s (tt), 122.2 s (ss_cold), 127.6 s (ff_hot), 95.6 s
(sf_hot) and 94.1 s (fs_cold) of ngspice. The clean run at tt printed the
same lines and the same parameter file as before.

`signoff run` starts the bench runs in the order of the configuration, each
bench at all its corners before the next, and runs no bench that no row uses
(a three-bench configuration run with `-j 1` and `-j 2`). The configuration
now lists `march_cosim` (one run of about 1,390 s) first, then `droop`,
`readwrite`, `disturb_droop`, `disturb`, `model` and `active`, and the short
runs last. In the whole configuration this did not hold: the clean-clone run
below started `readwrite` and `droop` first, then `standby`, `active`,
`butterfly`, `sense_offset`, `model` and `march_cosim`, and `disturb` and
`disturb_droop` last. That is the order of the first row that uses each
bench, the rows of the included locked file first and the project's own rows
after them, and no order of the configuration's benches moves it.

### A looser truncation test on the later sense point

The earlier attempts at `trtol=2` and `trtol=3` ran with device bypass and on
the design whose `sae` rose with the word line. On the design with one pulling
replica cell, whole `readwrite` runs were repeated at `trtol=3` and at the
default (`trtol=7`), without bypass, from copies of the reference run folders
above, three at a time beside three other runs:

| Setting | Corner | Analysis (s) | `split_mv` (mV) | `access_ns` (ns) | Words |
|---|---|---|---|---|---|
| `trtol=1` (the deck) | tt | 1,131 | 317.0 | 1.903 | 16 |
| `trtol=3` | tt | 799 | 306.5 | 1.930 | 16 |
| `trtol=7` | tt | 663 | 248.7 | 1.978 | 16 |
| `trtol=1` (the deck) | ss_cold | 1,179 | 252.8 | 2.856 | 16 |
| `trtol=3` | ss_cold | 819 | 270.3 | 2.907 | 16 |
| `trtol=7` | ss_cold | 615 | 150.7 | 2.986 | 16 |
| `trtol=1` (the deck) | ff_hot | 1,128 | 330.7 | 1.441 | 16 |
| `trtol=3` | ff_hot | 794 | 303.2 | 1.459 | 16 |
| `trtol=7` | ff_hot | 599 | 292.1 | 1.508 | 16 |

`trtol=3` saves about 30% and `trtol=7` about 45%, but the latch-node split
moves by 10 to 27 mV and by 38 to 102 mV, and the access by 1% to 2% and 3% to
5%, far outside the 5 mV and 1% that the comparison allows. The split is taken
where the latch nodes move fastest, so the truncation test sets its accuracy.
Not taken.

### Estimate of the whole CI

The table adds the runs above and, where no run was made here, the clean-clone
CI at the commit "Let the model bench print a failing figure when the
transistors read a wrong word, and run the sense block at 30 mV or more". The
corners not run here are taken at the mean of those that were.

| Bench | Runs | Core-seconds | From |
|---|---|---|---|
| `droop` | 5 | 6,100 | 1,221 s at ss_cold |
| `readwrite` | 5 | 5,740 | 1,131 s (tt), 1,179 s (ss_cold), 1,128 s (ff_hot) |
| `disturb_droop` | 5 | 3,500 | 700 s at ss_cold |
| `disturb` | 5 | 3,390 | 678 s at ss_cold |
| `model` | 5 | 3,000 | 552 s and 641 s of ngspice at tt |
| `sense_offset` | 200 | 1,790 | the earlier CI |
| `march_cosim` | 1 | 1,390 | the earlier CI |
| `active`, `standby`, `butterfly` | 202 | 540 | the earlier CI |
| planted faults | 6 | 690 | the five corners above and one `standby` run of 126 s |
| total | | 26,140 | |

That is about 3,200 s of bench runs on 8 cores with perfect packing, or about
58 minutes with the build, the tests and the faults, and about 3.7 hours on
two cores. The total stays twice the 13,000 core-seconds aimed at. The early
stop of the model bench saves about 2,400 of them. No setting of the solver or
shape of the stimulus tried here saves more than a few percent and keeps the
figures. The cost is the truncation test that the sense point needs, at about
1,400 Newton iterations a cycle over some 2,600 devices.

### The clean-clone run on the shielded array

`.ci/run` in a fresh clone of the commit "Record make crossings on the shielded
array with its later sense enable" passed with SIGNOFF PASS on both
configurations, in 5,526 s on 8 cores. It printed these core-seconds, summed
over each bench's runs (elapsed time of each run, parsing included):

| Bench | Runs | Core-seconds | Analysis of one run (s) |
|---|---|---|---|
| `droop` | 5 | 9,375 | 1,770 to 1,979 |
| `readwrite` | 5 | 9,234 | 1,740 to 1,923 |
| `disturb_droop` | 5 | 4,834 | 927 to 984 |
| `disturb` | 5 | 4,426 | 797 to 934 |
| `model` | 5 | 3,718 | 186 for the four cycles at tt |
| `sense_offset` | 200 | 2,233 | |
| `march_cosim` | 1 | 2,030 | 2,017 |
| `active`, `standby`, `butterfly` | 202 | 664 | |
| planted faults | 7 | 1,010 | the sense enable fault 810 over five corners |
| `array_leakage` (`signoff/sram_array.toml`) | 1 | 17 | |
| total | 439 | 37,540 | |

The same decks took 1,128 s to 1,221 s of analysis a whole run in the cost
table above and 1,740 s to 1,979 s here, with eight runs on eight cores, so
the core-seconds of a run move by some 60% with the machine and its load. The
bench order left about the last 20 minutes with six or fewer runs on the eight
cores. The model bench also runs the 40 offset samples of `sense_offset`
again at each corner: 366 s of the 761 s of ngspice that it takes at tt
(198 s the four cycles, 191 s the standby deck, 6 s the sense block), and
1,990 s over the five corners. Taking its offset sigma from the
`sense_offset` runs would save about 2,000 core-seconds, but a bench cannot
rely on another bench's folder, and the total would still be near 35,500.
The run time stays open.

### A bench time-out in CI, and the operating point

`.ci/run` at the commit "Correct the review's record: the cell that
discharges blb3 in the offset bench, the cost of the model bench's repeated
offset samples, and the bench order that the configuration cannot set"
failed on the machine where CI lands, after 6,471 s: one `droop` run printed
no time, because `signoff` stopped it at its 40-minute time-out, and
`bench_times.tcl` failed the table as it should. The other four `droop` runs
took 8,901 s and the five `readwrite` runs 11,040 s there. A clean-clone run
of the same commit on this machine, with eight runs on eight cores and
stopped before its end, took 2,196 s to 2,336 s in each of the five
`readwrite` runs and 2,180 s to 2,384 s in the three `droop` runs that
finished. The 40 minutes left too little room for the load of a whole CI, so
`readwrite`, `droop`, `disturb` and `disturb_droop` now have 60 minutes.

Fourth attempt at the cost: the operating point. Every whole-macro deck sets
both storage nodes of all 256 cells, and ngspice looks up every node of the
circuit for each node with an `.ic` at every Newton iteration of the operating
point, about 0.45 s an iteration with 632 such nodes. Two changes were tried
together:

- only `q` of each cell set (in `scripts/sram_array.tcl` and the disturb
  background of `scripts/stimulus.tcl`), leaving `qb` to the cell's inverter;
- `option noopiter` in every whole-macro deck, so the operating point is found
  by gmin stepping at once instead of after 100 failed plain Newton steps.

Operating point alone (`tran 0.01n 0.02n`) of the run decks of the clean-clone
run, before and after, run seven at a time on this machine (analysis time,
with the short transient):

| Deck | Corner | Analysis before (s) | After (s) | Largest node difference |
|---|---|---|---|---|
| `readwrite` | ss_cold | 28.2 | 27.4 | 0.05 mV |
| `readwrite` | ff_hot | 102.5 | 31.8 | under 1 nV |
| `droop` | ss_cold | 107.5 | 39.7 | 0.05 mV |
| `droop` | fs_cold | 111.9 | 33.5 | under 1 nV |
| `disturb` | tt | 59.6 | 34.2 | 0.13 mV |
| `disturb` | ss_cold | 24.6 | 29.0 | 0.05 mV |
| `disturb_droop` | ss_cold | 43.5 | 40.9 | 0.05 mV |
| `active` | tt | 108.6 | 31.9 | under 1 nV |
| `standby` | ff_hot | 93.5 | 26.2 | under 1 nV |

`.ci/run` in a fresh clone of the commit "Give the whole-macro benches 60
minutes after a droop run passed 40 in CI, and find their operating point from
the storage nodes alone by gmin stepping" passed in 6,140 s on 8 cores, with
SIGNOFF PASS on both configurations, on 41,897 core-seconds of bench runs
(43,206 and 37,540 in the two clean-clone runs of the earlier decks), and the
planted faults took 461 s (596 s and 450 s). A `readwrite` run took 2,172 s to
2,418 s and a `droop` run up to 2,478 s. The model bench took 659 s to 779 s
of ngspice a corner against 891 s to 1,043 s. Of the 244 figures that the
whole-macro benches and the model bench print at their corners, 15 moved
beside the model bench's own seconds, all within the bench tolerance: the
`readwrite` split at ss_cold by +2.8 mV (252.8 to 255.6 mV), others by 0.6 mV
and 2 ps at most, with the same words.

Read by read, with the post script's own measure (the latch split at the
tail's level, and that instant), against the clean-clone run at the commit
"Report the clean-clone run on the shielded array with its later sense
enable, and correct the bench order that signoff keeps":

| Bench | Corner | Largest change of a read's split (mV) | Mean (mV) | Largest change of its instant (ps) | Mean (ps) |
|---|---|---|---|---|---|
| `readwrite` | ss_cold | 7.47 | 1.68 | 9.23 | 1.57 |
| `readwrite` | tt | 0.73 | 0.08 | 0.82 | 0.08 |
| `droop` | ss_cold | 2.17 | 0.28 | 4.26 | 0.78 |
| `droop` | fs_cold | 3.78 | 0.40 | 1.66 | 0.23 |
| `disturb` | ss_cold | 5.56 | 1.03 | 6.35 | 1.07 |
| `disturb` | tt | 6.68 | 1.28 | 1.75 | 0.43 |
| `disturb_droop` | fs_cold | 3.73 | 0.28 | 5.49 | 0.45 |

The other corners moved no read by more than 3.94 mV and 3.95 ps, and
`readwrite` at ff_hot and sf_hot, `disturb` at ff_hot and sf_hot and
`disturb_droop` at sf_hot did not move at all. The tolerance stated above
allows at ss_cold only a scatter of 1 mV and 2 ps on average, and elsewhere
5 mV and 5 ps on each read. `readwrite` at ss_cold (1.68 mV on average),
`disturb` at ss_cold (1.03 mV) and at tt (one read 6.68 mV) and
`disturb_droop` at fs_cold (one read 5.49 ps) are past it, and the
core-seconds of the whole CI moved less than they move from run to run. Not
taken: the decks and the initial conditions are back as they were, and only
the 60-minute time-outs stay.

The run time stays open.

### Faster settings of the words-only benches

The rows of `droop`, `disturb` and `disturb_droop` count words and nothing
else, so these benches may run at a faster setting than `readwrite`, whose
split feeds the sense-margin goal and whose access feeds the stretch row. A
setting is taken only after a run of the same deck at both settings at every
corner reads the same words, and every figure that the bench prints is
compared. Every whole-macro deck now prints its Newton iterations and its
accepted and rejected time points (`rusage`), and CI's table shows them
beside the core-seconds, because they do not move with the machine's load as
the seconds do. The analysis seconds below moved by up to 20% between runs of
the same deck with eight to eleven runs on the machine, so compare by the
counts.

Every run below is `signoff sim signoff/sram64x4.toml BENCH --corner C -j 1`
on this machine, with the array extracted and the periphery on its
schematics, eight or more runs at once. The reference runs are the decks of
the commit "Print the Newton iterations and time points of every whole-macro
run, and show them beside the core-seconds in CI's table", which differ from
the landed decks only in the `rusage` line. They gave every figure of the
README's earlier table again to the last digit. Each attempt was compared
with the reference read by read, with the measures of `readwrite::analyze`:
the word read, the latch split of every bit at the tail's level and that
instant, the access of every bit that moves, the precharge margin and the
highest unselected word line of every cycle.

Reference runs (iterations count the operating point too):

| Bench | Corner | Analysis (s) | Iterations | Accepted | Rejected | Words | Reads | `split_mv` | `access_ns` |
|---|---|---|---|---|---|---|---|---|---|
| `droop` | tt | 1,243 | 86,476 | 16,906 | 5,456 | 16 | 32 | 279.7 | 2.389 |
| `droop` | ss_cold | 1,307 | 91,207 | 17,209 | 6,029 | 16 | 32 | 199.5 | 4.283 |
| `droop` | ff_hot | 1,173 | 81,647 | 16,265 | 5,136 | 16 | 32 | 306.3 | 1.672 |
| `droop` | sf_hot | 1,184 | 82,206 | 16,047 | 5,247 | 16 | 32 | 232.7 | 3.218 |
| `droop` | fs_cold | 1,272 | 86,768 | 16,846 | 5,305 | 16 | 32 | 253.7 | 3.298 |
| `disturb` | tt | 705 | 42,439 | 8,234 | 2,843 | 4 | 26 | 314.4 | 1.903 |
| `disturb` | ss_cold | 711 | 45,047 | 8,469 | 3,169 | 4 | 26 | 253.2 | 2.858 |
| `disturb` | ff_hot | 635 | 39,905 | 7,934 | 2,632 | 4 | 26 | 330.2 | 1.442 |
| `disturb` | sf_hot | 658 | 40,217 | 7,718 | 2,719 | 4 | 26 | 268.7 | 2.428 |
| `disturb` | fs_cold | 680 | 42,798 | 8,186 | 2,908 | 4 | 26 | 307.2 | 2.321 |
| `disturb_droop` | tt | 636 | 43,082 | 8,353 | 2,793 | 4 | 26 | 281.7 | 2.388 |
| `disturb_droop` | ss_cold | 626 | 45,244 | 8,497 | 3,095 | 4 | 26 | 199.2 | 4.279 |
| `disturb_droop` | ff_hot | 619 | 40,816 | 8,066 | 2,533 | 4 | 26 | 303.8 | 1.668 |
| `disturb_droop` | sf_hot | 628 | 40,858 | 7,899 | 2,660 | 4 | 26 | 233.7 | 3.218 |
| `disturb_droop` | fs_cold | 627 | 43,343 | 8,329 | 2,764 | 4 | 26 | 253.5 | 3.297 |

First attempt: device bypass (`option bypass=1`) in all three decks, inputs
that change once a cycle at the falling edge before their cycle (the timing
of `random_words_falling` and `active`), and the default truncation test in
`disturb` (`trtol=1` removed; the other two already run at the default).

| Bench | Corner | Iterations | Accepted | Rejected | Words | Reads | `split_mv` | `access_ns` |
|---|---|---|---|---|---|---|---|---|
| `droop` | tt | 81,469 | 15,845 | 5,259 | 16 | 32 | 279.1 | 2.388 |
| `droop` | ss_cold | 86,310 | 16,254 | 5,794 | 16 | 32 | 201.2 | 4.285 |
| `droop` | ff_hot | 77,869 | 15,511 | 5,027 | 16 | 32 | 305.9 | 1.671 |
| `droop` | sf_hot | 79,222 | 15,222 | 5,336 | 16 | 32 | 233.0 | 3.220 |
| `droop` | fs_cold | 84,143 | 16,089 | 5,528 | 16 | 32 | 253.0 | 3.299 |
| `disturb` | tt | 19,527 | 3,395 | 668 | 4 | 26 | 180.0 | 2.008 |
| `disturb` | ss_cold | 20,358 | 3,263 | 732 | 3 | 25 | 124.5 | 3.077 |
| `disturb` | ff_hot | 18,456 | 3,401 | 693 | 4 | 26 | 204.9 | 1.521 |
| `disturb` | sf_hot | 18,095 | 3,154 | 694 | 4 | 26 | 108.3 | 2.603 |
| `disturb` | fs_cold | 19,978 | 3,296 | 795 | 4 | 26 | 159.0 | 2.469 |
| `disturb_droop` | ss_cold | 43,416 | 8,091 | 3,065 | 4 | 26 | 199.0 | 4.279 |
| `disturb_droop` | ff_hot | 39,191 | 7,747 | 2,534 | 4 | 26 | 304.5 | 1.669 |
| `disturb_droop` | sf_hot | 39,113 | 7,520 | 2,650 | 4 | 26 | 233.1 | 3.220 |
| `disturb_droop` | fs_cold | 42,175 | 7,973 | 2,863 | 4 | 26 | 253.1 | 3.293 |

The `disturb_droop` run at tt was ended by the kernel for lack of memory,
with fourteen whole-macro runs on the machine, and was not repeated at this
setting. `droop` and `disturb_droop` read every word and read right, moved
no read's latch split by more than 10.1 mV and no sense point by more than
25.9 ps. `disturb` at the default truncation test took half the iterations,
but its last read at ss_cold (word 39, cycle 29) returned 0 for f. At 602 ns
its word line stood at 0.12 V where the reference run had 1.22 V, `sae` rose
before the split had built, and all four latches resolved the wrong way.
At the other corners its least split moved by 125 to 160 mV and its access by
up to 0.18 ns. The inputs at the falling edge also leave the droop benches
without the hold stress that the CPU logic on the drooping rail gives, since
that logic launches the next inputs on the same edge that droops the rail.
Not taken.

Second attempt: a higher iteration limit for a time point (`option itl4=40`)
on the first five cycles of `droop` at tt, first attempt's deck. The counts
came out the same to the last digit (5,942 iterations, 1,172 accepted and 339
rejected points), so every rejected point was rejected by the truncation
test and none by the iteration limit. Not taken.

Third attempt, taken: device bypass in all three decks, `trtol=1` kept in
`disturb`, and inputs that change once a cycle 0.5 ns after the rising edge
before their cycle, as the window of that edge closes
(`benches/checkerboard_launch.spice` for `droop`, `benches/disturb.spice`
for both disturb benches). The droop benches so keep the hold side of the
window under droop, and `readwrite` keeps both sides at the undrooped supply.

| Bench | Corner | Iterations | Accepted | Rejected | Words | Reads | `split_mv` | `access_ns` |
|---|---|---|---|---|---|---|---|---|
| `droop` | tt | 81,832 | 16,034 | 5,181 | 16 | 32 | 279.5 | 2.387 |
| `droop` | ss_cold | 86,974 | 16,526 | 5,800 | 16 | 32 | 200.3 | 4.283 |
| `droop` | ff_hot | 77,824 | 15,641 | 4,925 | 16 | 32 | 306.9 | 1.672 |
| `droop` | sf_hot | 79,319 | 15,390 | 5,259 | 16 | 32 | 233.8 | 3.223 |
| `droop` | fs_cold | 84,670 | 16,276 | 5,493 | 16 | 32 | 254.2 | 3.301 |
| `disturb` | tt | 40,165 | 7,737 | 2,779 | 4 | 26 | 316.4 | 1.904 |
| `disturb` | ss_cold | 42,673 | 7,991 | 3,101 | 4 | 26 | 253.9 | 2.857 |
| `disturb` | ff_hot | 38,101 | 7,524 | 2,574 | 4 | 26 | 329.4 | 1.441 |
| `disturb` | sf_hot | 38,517 | 7,351 | 2,699 | 4 | 26 | 268.0 | 2.428 |
| `disturb` | fs_cold | 41,178 | 7,835 | 2,898 | 4 | 26 | 306.8 | 2.322 |
| `disturb_droop` | tt | 41,261 | 7,968 | 2,757 | 4 | 26 | 278.5 | 2.388 |
| `disturb_droop` | ss_cold | 43,415 | 8,165 | 3,008 | 4 | 26 | 198.7 | 4.278 |
| `disturb_droop` | ff_hot | 39,171 | 7,789 | 2,518 | 4 | 26 | 303.6 | 1.669 |
| `disturb_droop` | sf_hot | 39,430 | 7,610 | 2,665 | 4 | 26 | 233.7 | 3.219 |
| `disturb_droop` | fs_cold | 42,146 | 8,051 | 2,823 | 4 | 26 | 252.4 | 3.296 |

Every run read the same words as the reference and read every read right.
Read by read against the reference, at the faster setting:

| Bench | Largest change of a read's latch split (mV) | Mean (mV) | Largest change of a sense point (ps) | Largest change of an access (ps) | Largest change of a precharge margin (ps) | Largest change of the highest unselected word line (mV) |
|---|---|---|---|---|---|---|
| `droop` | 8.65 (tt) | 1.12 to 1.95 | 12.55 (ss_cold) | 9.6 (ss_cold) | 17.4 (ss_cold) | 0.88 |
| `disturb` | 9.21 (fs_cold) | 1.12 to 2.69 | 8.69 (ss_cold) | 8.3 (ss_cold) | 14.6 (fs_cold) | 0.83 |
| `disturb_droop` | 12.62 (fs_cold) | 1.18 to 2.42 | 19.92 (ss_cold) | 13.4 (ss_cold) | 13.9 (ss_cold) | 0.74 |

The bench figures at the faster setting, against the reference: the least
split (`split_mv`) moved by -3.2 to +2.0 mV, `sae_split_mv` by -2.1 to
+1.4 mV, `access_ns` by at most 5 ps (`droop` at sf_hot, 3.223 against
3.218 ns), `precharge_margin_ns` by at most 4 ps, `wl_leak_max_mv` by at most
0.1 mV and `tail_on_v` by at most 1 mV. These figures feed no row and no
goal; the README's table names them with their setting.

The iterations fell by 2% to 5% in `droop`, 4% to 5% in `disturb` and 3% to
4% in `disturb_droop`. Device bypass saves work in each iteration, not
iterations: the first five cycles of the taken `droop` deck, run side by side
with and without it, took 127 s against 142 s at tt (6,059 and 6,055
iterations) and 105 s against 142 s at ss_cold (6,251 and 6,370).

Work that the benches repeat was looked for in the configuration and the
model bench. The model bench runs its own four cycles, the `standby` deck and
40 offset samples of the `sense_offset` deck at each corner, so at ff_hot the
standby deck runs twice (once for `standby`, once inside `model`) and every
offset sample runs twice (once for `sense_offset`, once inside `model`). Both
are kept, because a bench never reads another bench's folder, and the planted
sense enable fault reruns `model_access_agreement` alone, where no
`sense_offset` or `standby` run exists (design review V2). Under that fault the
model bench still stops after its four cycles, before its sense, standby and
offset runs: in the clean-clone run below, the transistors read neither word
right at four corners, and at ff_hot the latch split was -1.1 mV, below the
30 mV that the model needs. No other bench repeats a run.

`.ci/run` in a fresh clone of the commit "Enter the fifth review's cases V1
to V8, and list the drawn periphery and the macro's views as not built", on
this machine's 8 cores, took 4,373 s with SIGNOFF PASS on both
configurations, on 29,518 core-seconds of bench runs (Run time, "The
clean-clone run"). Its runs of the three benches gave the counts of the third
attempt above to the last digit. Clean-clone runs of the previous decks took
4,514 s to 6,947 s on other machines, so most of that difference lies in the
machine, not in the setting. The 30 minutes that CI aims at are still not
met, and the run time stays open.

## A reset dropped the tolerance of the per-block run

`make active_blocks` ran its second pass after a `reset` in the control
block, and both passes printed 118.08 uA. Single runs of the same deck at tt
gave 118.24 uA plain, 118.03 uA after a `reset`, 117.74 uA at `reltol=1e-4`,
and 118.03 uA at `reltol=1e-4` set before a `reset`: the `reset` reads the
circuit again and drops the options set in the control block, so the second
pass was never at the tighter tolerance. The deck now runs both passes with
no `reset` between them, and gives 118.28 uA and 117.75 uA (-0.45%).
`sense_offset` still resets at each step of its search, but sets no option
that a reset could drop.

## The March in d_cosim printed passed = 0 on a clean run

The first run of `march_cosim` at tt (extracted array, schematic periphery)
ended with `bist_done` at 1.8 V and `bist_fail` never above 0 V, yet printed
`passed = 0` and left a file named `supply` in its run folder. The deck had
formed the verdict with `let passed = (done_end > supply / 2) * ...`, and
the ngspice control language read each `>` as a redirection of the output
to a file. The deck now compares with `gt` and `lt`.

## The model's split came from a typical word

The first model bench took the split at `sae` from one read of word 41 and
gave 183.1 mV at tt and 219.5 mV at ss_cold, while `readwrite` found
149.4 mV and 197.8 mV over its 16 words. Every small split of the
checkerboard is bit 3 at column position 3 (column 15) reading a 1. The
extracted array puts 1.58 fF between `bl15` and the replica bitline `rbl`,
which swings much further than a data bitline before `sae` and drags `bl15`
down, so a read of 1 there loses about 50 mV. A read of 0 on the same column
in the cycle before costs about 10 mV more. The bench now reads word 59 as
`1010` right after word 63 as `0101`, over a background of 0, and takes the
split and the first two segments from that read. At ss_cold its split was
still 16 mV above the checkerboard's, because its inputs changed only at the
falling edge while the checkerboard's take the other level 0.5 ns after each
rising edge, during the access. The bench's inputs now switch as the
checkerboard's do, and its split is 151.6, 201.6, 133.5, 147.6 and
152.6 mV at tt, ss_cold, ff_hot, sf_hot and fs_cold, against 149.4, 197.8,
133.2, 145.7 and 154.8 mV in the checkerboard.

## The sense enable fault stopped the model bench

Once the model bench read the smallest-split word, the planted sense enable
fault (the `sae` gates fed from the dummy word line) made the transistors
misread bit 3 of word 59 at tt: the split fell to about 15 mV, and column 15
loses some 50 mV more to the replica bitline. The bench stopped with an
error on the wrong word, so `signoff run` saw no figure at any corner and did
not count the fault as caught. A wrong word on transistors is a failure of
the circuit, not of the run, so the bench now goes on, says which words were
wrong, and prints an agreement error of 1000 %, which fails the row. Under
the fault the split of word 59 came out at -52 mV, and the sense block run,
which took any split below 1 mV as 1 mV, did not resolve. It now runs a split
below 30 mV at 30 mV, since the model rejects such a read whatever the offset
sigma. The clean run, whose smallest split is 133 mV, is unchanged.
