* sram_bitcell butterfly curves

* place the cell under test
xcell bl blb wl q qb vdd 0 sram_bitcell

* hold the supply, word line and bitlines at vdd
vsupply vdd 0 {vdd}
vword wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* Each storage node hangs from a sweep source through a bench resistor. The
* control block sets the resistor to 1 mOhm to force the node and to 1 TOhm to
* let the cell drive it. The sweeps run from 0 to 1 and scale to the supply.
vsweepq sweepq 0 0
vsweepqb sweepqb 0 0
bforceq forceq 0 v={vdd}*v(sweepq)
bforceqb forceqb 0 v={vdd}*v(sweepqb)
rforceq forceq q 1e12
rforceqb forceqb qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep both read curves with both bitlines high
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vsweepqb 0 1 0.002
wrdata butterfly_read_qb.dat v(qb) v(q)
alter rforceqb = 1e12
alter rforceq = 1e-3
dc vsweepq 0 1 0.002
wrdata butterfly_read_q.dat v(q) v(qb)

* Write a one from the data 0 state: blb low pulls qb down, so the single
* lobe is the one that the cell must cross to flip.
alter vblb dc = 0
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vsweepqb 0 1 0.002
wrdata butterfly_write_qb.dat v(qb) v(q)
alter rforceqb = 1e12
alter rforceq = 1e-3
dc vsweepq 0 1 0.002
wrdata butterfly_write_q.dat v(q) v(qb)

* report the CPU time for CI
rusage time totalcputime
.endc

.end
