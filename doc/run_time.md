# Run time

Every whole-macro run simulates about 2,600 transistors, 1,728 of them in the
extracted array. A write cycle takes about 240 time points and a read about
295, some 1,400 Newton iterations a cycle, with the tightened truncation test
that the sense point needs. In the clean-clone CI run named under Results
in the README, `.ci/run` printed the core-seconds of every bench beside its
table, 37,540 in all, half of them in `droop` and `readwrite`. `signoff run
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
