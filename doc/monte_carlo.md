# Monte Carlo runs

The spread of the bit cell's margins and of the sense amplifier's offset
comes from device mismatch. The sign-off run takes both from 40 fixed-seed
samples of the kit's mismatch at each corner. The margin goals are the mean
less 6.4 sigma at the worst corner, and the sense margin is the split at
ss_cold less 6.4 times the offset sigma. Two runs outside the sign-off repeat
the margins over 300 samples and read the macro's worst word with mismatch on
every device.

## Sense amplifier offset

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

## Margins over 300 samples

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

## Worst read under mismatch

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
