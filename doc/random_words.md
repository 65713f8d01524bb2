# Random words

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

## Results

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

## Inputs changing at the falling edge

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

## Short check

To check a change of the deck in a few minutes, `tclsh scripts/random_words.tcl
FOLDER 8` types out the first 8 writes and the reads of their words (16
cycles). Run it in a copy of the project, with the copy's `tran` cut to the
stop time in the stimulus' third line.
