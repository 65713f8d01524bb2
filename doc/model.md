# Timed model

`model/sram64x4.sv` is a timed model of the macro for logic simulation in
Icarus (`iverilog -g2012`). It has the macro's pins and one more output,
`standby_ua`, the standby current of its corner as a real number. Give it one
corner's parameter file with `+sram64x4_params=model/params/CORNER.txt`. These
files are written by the `model` bench and copied into `model/params/` by
`make model_params`. A missing file, a missing, repeated or unknown key, or a
line that cannot be parsed stops the simulation with `$fatal`. The memory
starts unknown.

## Read timing

A read drives `dout` after the sum of three segments: `clk` to `wle`, `wle`
to `sae` through the dummy word line and the replica column, and `sae` to
`dout` into 10 fF. A write or a disabled cycle leaves `dout` as it was. If the
corner's split, taken on the latch nodes where `sae` brings the tail to its
level, is below 6.4 times the sense offset sigma plus 30 mV, every read
returns an unknown word. An input that changes inside the
window of 0.5 ns on either side of the rising edge, or an unknown `cen`,
`wen` or `addr` at the edge, spoils that cycle: a read returns an unknown word
and a write leaves the addressed word unknown (every word, if the address is
unknown).

## Figures at the five corners

| Corner | `clk` to `wle` (ns) | `wle` to `sae` (ns) | `sae` to `dout` (ns) | Model access (ns) | Transistor access (ns) | Error (%) | Latch split (mV) | Split needed (mV) | Offset sigma (mV) | Standby (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9422 | 0.5606 | 0.3792 | 1.882 | 1.901 | 0.98 | 317.00 | 89.43 | 9.286 | 0.00477 |
| ss_cold | 1.3861 | 0.8423 | 0.6078 | 2.836 | 2.854 | 0.64 | 254.67 | 90.05 | 9.383 | 0.00394 |
| ff_hot | 0.7234 | 0.4257 | 0.2756 | 1.425 | 1.438 | 0.93 | 329.40 | 86.89 | 8.890 | 0.08961 |
| sf_hot | 1.1882 | 0.7158 | 0.4965 | 2.401 | 2.426 | 1.02 | 268.54 | 89.61 | 9.315 | 0.01307 |
| fs_cold | 1.1173 | 0.6948 | 0.4855 | 2.298 | 2.308 | 0.45 | 306.70 | 90.23 | 9.411 | 0.00393 |

The table comes from the model bench at the five corners (`signoff sim
signoff/sram64x4.toml model`, which `make model_params` runs) at the commit
"Regenerate the model parameters with the latch-node split and the offset of
the read path", and the clean-clone CI run named under Results in the README
gave the same figures. The model access is the model's, in Icarus. Every other
column comes from the transistors, with the drawn array extracted and the
periphery on its schematics. The model reads 0.5% to 1.0% fast. The standby
figure is that of the `standby` bench's own deck at the corner (the higher of
the two parked clock levels after 10 us each).

## Model bench

The `model` bench runs four cycles on the whole macro at its corner (write
word 63 as `0101`, write word 59 as `1010`, read 63, read 59, over a
background of 0, with the inputs switching as in the checkerboard benches).
Every bit of the read of 59 is the opposite of the read before it on its sense
amplifier, and bit 3 lies in column 15, beside the replica bitline. `clk` to
`wle`, `wle` to `sae` and the split come from the read and bit with the least
latch split (the read of 59, bit 1, at four corners and the read of 63, bit 2,
at fs_cold). `wle` to `sae` runs to `sae`'s 50% point. `sae` to `dout` comes
from a run of the sense amplifier and output latch alone, with the sense
inputs' split at `sae`'s 50% point of the same read, the offset sigma from
the 40 fixed-seed samples of `sense_offset`, and the standby current from the
`standby` deck. The bench writes the parameter file, runs the same four
cycles on the model in Icarus, and prints the error of the model's slower
read against the slower read on the transistors (clock to the last bit of
`dout`). It stops and prints an error of 1000 % as soon as the transistors
read a wrong word, or when the latch split is below 30 mV, since the model
then gives x at any offset sigma.

## Address aliases

The benches' 16-word checkerboard was run on the model with each single
address bit tied to 0 and to 1 (`make model_aliases`). It catches only
`addr[2]`, at either level:

| Alias | Why the checkerboard misses it |
|---|---|
| `addr[0]` or `addr[1]`, tied to 0 or 1 | The pattern has one word a row, so no two of its words land on one cell. Each word is written and read through the same wrong cell. |
| `addr[3]` or `addr[4]`, tied to 0 or 1 | Rows that differ in this bit use different column positions, so no two words share a cell. |
| `addr[5]`, tied to 0 or 1 | Words that then share a cell (0 and 32, 4 and 36, and so on) sit in rows of the same parity, so they hold the same data in both passes. |

The March C- of `march_cosim` and `bist_bench` writes and reads every word of
its range, so it covers these aliases.
