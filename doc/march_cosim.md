# March C- on the transistor-level macro

The `march_cosim` bench runs the self-test wrapper `sram64x4_bist` against
the macro on transistors. The wrapper is compiled by Icarus with `WORDS = 8`
and runs inside ngspice as a d_cosim instance (`simulation="ivlng"`). Eight
words are rows 0 and 1 of the array at all four column positions, so the
March passes through both predecoded row lines of the lowest pair and every
column select. The array is the extracted layout (capacitance only), and
the periphery is its schematic with the estimated wire loads, as in every
other whole-macro bench.

## Connections

| Signal | From | To | Delay and edge |
|---|---|---|---|
| `clk` | source in the deck, 0 to 1 scaled to `{vdd}`, through 1 kOhm | macro `clk` and the logic's `clk` | 200 ps edges, first rising edge at 20 ns, 20 ns period |
| `rst_n`, `test_mode`, `bist_start` | sources in the deck through 1 kOhm | the logic | `rst_n` low from 2 ns to 10 ns, `test_mode` high throughout, `bist_start` rising at 32 ns |
| `sram_cen`, `sram_wen`, `sram_addr`, `sram_din` | the logic, 300 ps after its clock edge | macro pins through `inputs_fixed.spice` and the 1 kOhm of `harness.spice` | DAC bridges, 200 ps edges |
| `dout0` to `dout3` | macro, into 10 fF | the logic's `sram_dout` | ADC bridges at half the supply, 100 ps |
| `bist_done`, `bist_fail` | the logic | nodes that the deck measures | DAC bridges to `{vdd}`, 200 ps edges |
| `cen`, `wen`, `addr`, `din` | tied (`cen` and `wen` high, the rest low) | the logic's functional pins | unused in test mode |

The logic drives the macro's pins 0.3 to 0.5 ns after each falling clock
edge, so every input holds for half a period around the macro's rising
edge. The 80 operations of the March are registered from 60 ns to 1640 ns,
and the last read is compared at 1660 ns. The deck prints `passed = 1` only
if `bist_done` is high at 1668 ns and `bist_fail` stayed below half the
supply from the end of reset on.

The compiled logic is `build/march_cosim/sram64x4_bist.vvp`, made by
`make netlists` from `rtl/`. The deck names it under `$ROOT`.

## Running it

| Command | What it runs |
|---|---|
| `make march_cosim` | `signoff sim signoff/sram64x4.toml march_cosim --corner tt`, the row `march_cosim_tt` |
| `make march_cosim_forced` | the same March with one cell shorted to the supply, which must print `passed = 0` |

The forced run uses a second deck, `benches/march_cosim_forced.sp`, which
adds a 100 ohm resistor from `q` of row 1, column 9 (bit 2 of word 5) to
`vdd` and leaves the product netlist as it is. An `.ic` alone would not do,
because the first March element writes every cell before any read. The short
holds the cell at 1 through that write, so the `r0` of the second element
reads 1. CI does not run it.

## Results

Both runs were made at tt (1.8 V, 25 C) with `signoff sim`, on the extracted
array and the schematic periphery, at the commit "Form the March verdict with
gt and lt, which the control language does not take for a redirection", one
ngspice thread each.

| Run | Command | `bist_done` at 1668 ns | Highest `bist_fail` | Prints | Analysis time |
|---|---|---|---|---|---|
| clean | `signoff sim signoff/sram64x4.toml march_cosim --corner tt` | 1.8 V | 0 V | `passed = 1` | 1,275 s (1,282 s elapsed) |
| one cell shorted high | `signoff sim signoff/sram64x4.toml march_cosim_forced --corner tt` | 1.8 V | 1.8 V | `passed = 0` | 1,286 s (1,293 s elapsed) |

The transient of 1,670 ns (about 84 cycles) takes about 15 s of CPU a cycle,
as the other whole-macro benches do with `tran 0.5n` and `trtol=1`.

Both were run again with the decks of the commit "Enter the fifth review's
cases V1 to V8, and list the drawn periphery and the macro's views as not
built", which print the solver's counts: the clean run inside that commit's
clean-clone CI, and the forced run with `make march_cosim_forced` beside two
other whole-macro runs.

| Run | Prints | Iterations | Accepted points | Rejected points | Analysis time |
|---|---|---|---|---|---|
| clean | `passed = 1` | 97,055 | 18,837 | 6,491 | 1,895 s |
| one cell shorted high | `passed = 0` | 97,260 | 18,866 | 6,492 | 1,826 s |
