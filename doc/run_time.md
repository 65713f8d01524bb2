# Run time

Every whole-macro run simulates about 2,600 transistors, 1,728 of them in the
extracted array. `readwrite`, the model bench's read and `march_cosim` run at
the reference setting, with the tightened truncation test (`trtol=1`) that
the sense point needs and no device bypass. `droop`, `disturb` and
`disturb_droop` count words only, so they run with device bypass and with
inputs that change once a cycle, 0.5 ns after the edge before their cycle.
`disturb` keeps `trtol=1`, because at the default it read a word wrong, and
the two droop benches run at the default truncation test. A checkerboard
cycle of `readwrite` takes about 1,300 Newton iterations and 260 accepted
time points.

## Cost of a change

Each whole-macro deck prints its Newton iterations and its accepted and
rejected time points, and `.ci/run` prints them for each bench and for each
run, beside the core-seconds. The counts of a deck are the same in every run
(`droop` at tt gave 81,832 iterations both in CI and in a run of its own),
while the seconds of one deck moved by up to 21% with the number of runs on
the machine. Compare a change by the counts. A later step may add at most 5%
to the iterations and time points of each whole-macro run, and its clean-clone
CI must stay within 6,600 s on 8 cores.

## The clean-clone run

`.ci/run` in a fresh clone of the commit "Enter the fifth review's cases V1 to
V8, and list the drawn periphery and the macro's views as not built", with an
empty HOME on this machine's 8 cores, took 4,373 s and ended with SIGNOFF PASS
on both configurations and `293 passed, 0 failed`. `signoff run
signoff/sram64x4.toml` took 4,310 s, of which its benches took 3,928 s and its
planted faults 381 s. `signoff run signoff/sram_array.toml` took 40 s.

| Bench | Runs | Core-seconds | Iterations | Accepted points | Rejected points |
|---|---|---|---|---|---|
| `readwrite` | 5 | 7,575 | 422,354 | 81,732 | 27,988 |
| `droop` | 5 | 6,879 | 410,619 | 79,867 | 26,658 |
| `disturb_droop` | 5 | 3,794 | 205,423 | 39,583 | 13,771 |
| `disturb` | 5 | 3,304 | 200,634 | 38,438 | 14,051 |
| `model` | 5 | 3,099 | 53,910 | 12,209 | 2,104 |
| `march_cosim` | 1 | 1,908 | 97,055 | 18,837 | 6,491 |
| `sense_offset` | 200 | 1,488 | | | |
| `active` | 1 | 327 | 14,210 | 2,860 | 430 |
| `standby` | 1 | 178 | 5,183 | 1,370 | 70 |
| `butterfly` | 200 | 119 | | | |
| planted faults | 7 | 830 | 32,098 | 6,643 | 1,783 |
| `array_leakage` (`signoff/sram_array.toml`) | 1 | 16 | | | |
| total | 439 | 29,518 | | | |

The model bench's counts are those of the decks that print them (its four
cycles on the whole macro, its sense run and the `standby` deck), not of its
40 offset samples. The core-seconds are the elapsed time of each run, parsing
included, on one core.

The counts of each whole-macro run in that CI are the reference for the next
step:

| Bench | Corner | Iterations | Accepted | Rejected |
|---|---|---|---|---|
| `readwrite` | tt | 84,810 | 16,510 | 5,564 |
| `readwrite` | ss_cold | 90,672 | 17,108 | 6,274 |
| `readwrite` | ff_hot | 80,786 | 15,940 | 5,255 |
| `readwrite` | sf_hot | 80,749 | 15,642 | 5,285 |
| `readwrite` | fs_cold | 85,337 | 16,532 | 5,610 |
| `droop` | tt | 81,832 | 16,034 | 5,181 |
| `droop` | ss_cold | 86,974 | 16,526 | 5,800 |
| `droop` | ff_hot | 77,824 | 15,641 | 4,925 |
| `droop` | sf_hot | 79,319 | 15,390 | 5,259 |
| `droop` | fs_cold | 84,670 | 16,276 | 5,493 |
| `disturb` | tt | 40,165 | 7,737 | 2,779 |
| `disturb` | ss_cold | 42,673 | 7,991 | 3,101 |
| `disturb` | ff_hot | 38,101 | 7,524 | 2,574 |
| `disturb` | sf_hot | 38,517 | 7,351 | 2,699 |
| `disturb` | fs_cold | 41,178 | 7,835 | 2,898 |
| `disturb_droop` | tt | 41,261 | 7,968 | 2,757 |
| `disturb_droop` | ss_cold | 43,415 | 8,165 | 3,008 |
| `disturb_droop` | ff_hot | 39,171 | 7,789 | 2,518 |
| `disturb_droop` | sf_hot | 39,430 | 7,610 | 2,665 |
| `disturb_droop` | fs_cold | 42,146 | 8,051 | 2,823 |
| `model` | tt | 10,990 | 2,466 | 417 |
| `model` | ss_cold | 11,029 | 2,487 | 441 |
| `model` | ff_hot | 10,541 | 2,420 | 406 |
| `model` | sf_hot | 10,540 | 2,378 | 410 |
| `model` | fs_cold | 10,810 | 2,458 | 430 |
| `march_cosim` | tt | 97,055 | 18,837 | 6,491 |
| `active` | tt | 14,210 | 2,860 | 430 |
| `standby` | ff_hot | 5,183 | 1,370 | 70 |

The whole-macro decks that only `make` targets run print the same counts.
Each was run once with the decks of that commit, alone or beside two other
whole-macro runs, and gave the figures that the other documents record:

| Deck | Command | Corner | Iterations | Accepted | Rejected | Analysis (s) |
|---|---|---|---|---|---|---|
| `random_words` | `signoff sim signoff/sram64x4.toml random_words --corner tt`, the run that `make random_words` makes at each corner | tt | 168,179 | 32,881 | 10,912 | 3,026 |
| `march_cosim_forced` | `make march_cosim_forced` | tt | 97,260 | 18,866 | 6,492 | 1,826 |
| `sense_read_mc` | `signoff sim signoff/sram64x4.toml sense_read_mc --corner ss_cold --samples 0` | ss_cold | 5,734 | 1,102 | 375 | 115 |

`random_words` read 64 of 64 words with a least latch split of 317.3 mV,
`march_cosim_forced` printed `passed = 0`, and the nominal `sense_read_mc`
read both words right with a least latch split of 254.7 mV.

## Against the earlier runs

Earlier clean-clone runs of the previous decks took 4,514 s to 6,947 s on 8
cores (31,874 to 47,079 core-seconds) on other machines of the same kind, so
most of the difference to this run lies in the machine. On this machine the
faster setting took 4.1% fewer iterations in `droop`, 4.6% in `disturb` and
3.7% in `disturb_droop` than the previous decks (summed over the five
corners), and device bypass cut the analysis time of each iteration by 11% at
tt and 25% at ss_cold in a side-by-side run of five `droop` cycles. The other
benches are unchanged. Design failures, "Faster settings of the words-only
benches", gives the runs at both settings and the attempts that were not
taken.

The run stays past the 30 minutes that CI aims at, so `ci_run_time` stays in
`signoff/pending`. Every bench runs at every corner that its rows name, and
no corner, row, sample or planted fault was given up for time. Two cores
would need about 4 hours for the bench runs alone.
