# Self-test

`rtl/sram64x4_bist.sv` places the March C- controller of `rtl/march_c.sv` in
front of the macro. With `test_mode` low the functional pins pass straight to
the macro. With `test_mode` high and `bist_start` raised, the controller runs
{up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)} over the 64
words with data 0000 and 1111, one operation a cycle. Its outputs to the
macro are launched on the falling edge of `clk`, and it compares `dout` at
the rising edge after the macro registered the read. `bist_done` rises 641
cycles after the start, and `bist_fail` is high if any read was wrong.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `test_mode` | in | Selects the controller. Low holds it idle and clears `bist_done` and `bist_fail`. |
| `bist_start` | in | Starts a test at the next rising edge while the controller is idle. It must fall after `bist_done` before another test can start. |
| `bist_done` | out | High once the last read has been compared, until the next start. |
| `bist_fail` | out | High once any read has differed from the expected word, until the next start. |
| `rst_n` | in | Asynchronous reset, active low. |

## Fault bench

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

## Reset test and co-simulation

`bist_reset` runs the controller and the muxes alone in Icarus and counts
every unknown or floating output after reset, in test mode and in functional
mode. `march_cosim` runs the same wrapper, compiled by Icarus with eight
words, inside ngspice through d_cosim (`simulation="ivlng"`), driving the
macro on transistors through the benches' 1 kOhm pins with 200 ps edges.
Eight words cover rows 0 and 1 at all four column positions. The run and a
second one with one cell shorted to the supply, which fails as it must, are
recorded in [March C- on the transistor-level macro](march_cosim.md).

## OpenROAD flow

`make bist_flow` takes the wrapper alone through the kit's stock OpenROAD
flow on sky130_fd_sc_hd at 50 MHz, with CORNERS = slow fast (ss at 1.60 V and
100 C, ff at 1.95 V and -40 C) and a 5% derate on every delay. The macro's
pins are ports: the outputs to the macro must hold from 0.5 ns before to
0.5 ns after the rising edge, and `dout` arrives after the slowest corner's
model access time for setup and the fastest corner's for hold. The worst
setup and hold paths are the recovery and removal of `rst_n`. The paths from
`dout` keep 16.00 ns of setup slack and 1.55 ns of hold slack.

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the
project. The first lines of each patch say that it is a deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/row_driver_short_pullup.patch` | every word-line driver given a pull-up of minimum length, which leaks in standby | `standby_leakage` |
| `tests/faults/sense_enable_from_dummy_wordline.patch` | the `sae` gates fed from the dummy word line instead of the replica detector, so `sae` fires before the split is valid | `model_access_agreement`: the model bench stops at the first wrong word on the transistors, or at a latch split below 30 mV, and prints an error of 1000 % |
| `tests/faults/array_shifted_contact.patch` | a shifted contact in the array's layout script | DRC in `signoff/sram_array.toml` |
| `tests/faults/march_element_order.patch` | down(r0,w1) run in ascending order | `bist_bench`, through the operation trace and two coupling faults |
