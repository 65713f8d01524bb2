# sram64x4

sram64x4 is a 64-word by 4-bit single-port static RAM hard macro for a
microcontroller's scratchpad, designed at transistor level on SKY130
(nfet_01v8 and pfet_01v8). It runs from the CPU logic's rail, 1.62 V to
1.98 V, from -40 C to 85 C, at a 50 MHz clock. It holds a 16 by 16 array of 6T
cells, a static row decoder, PMOS precharge, a 4:1 column mux with write
drivers, latch sense amplifiers with input isolation, and a replica-timed
control block.

```
   clk cen wen addr din
        |
 +------v--------------------+      +------------------------------+
 | sram_control: input flops,|----->| sram_decoder: predecoders,   |
 | pch_b, wle, wre, csel,    |      | 16 word-line drivers,        |
 | replica column, sae       |<-----| dummy word line (dwl)        |
 +------+--------------------+      +--------------+---------------+
        |                                          | wl[15:0]
        |                          +---------------v---------------+
        |                          | sram_array: 16 x 16 6T cells  |
        +------------------------->| sram_columns: precharge (x16),|
                                   | 4:1 mux and write driver (x4),|
                                   | sense amp, output latch (x4)  |
                                   +---------------+---------------+
                                                   | dout[3:0]
```

## Results

Every figure below comes from the schematic netlists, with the estimated wire
loads of `spice/sram_wireloads.spice`. The array is not drawn yet, so no figure
comes from an extracted layout and none from the model. Each figure names the
command that made it (`signoff sim signoff/sram64x4.toml BENCH --corner C`).
Rows marked pending are listed in `signoff/pending`.

RESULTS_TABLE

## Using it

You need the SKY130 kit under `$PDK_ROOT`, xschem, ngspice, Tcl 8.6, GNU make
and `signoff`, the project's sign-off tool. `signoff` judges the project and
is not part of it. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists every leaf cell from xschem, types out the generated sources, and runs the `readwrite` bench at tt, ending with its figures. |
| `make test` | Runs the project's own tests (the Tcl margin and measurement code) and ends with `N passed, N failed`. |
| `signoff run signoff/sram64x4.toml` | The whole sign-off, every bench at every corner. CI runs it through `.ci/run`. |

## Pins

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | The rising edge registers the inputs and starts the access. The low phase precharges. |
| `cen` | in | Chip enable, active low. |
| `wen` | in | Write enable, active low. |
| `addr0` to `addr5` | in | Word address. `addr5` to `addr2` select the row and `addr1`, `addr0` the column position. |
| `din0` to `din3` | in | Write data. |
| `dout0` to `dout3` | out | Read data, held until the next read. |
| `vdd`, `vss` | supply | 1.8 V rail shared with the CPU logic. |

Inputs must be stable from 0.5 ns before to 0.5 ns after the rising edge.

## Sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells. The bit cell and the column cells are hand-written schematics. The gates, flip-flop, clock generator, predecoder, row driver and replica column are typed out by `scripts/leaf_cells.tcl` from its device lists. |
| `spice/` | Hand-written assemblies (`sram_control`, `sram_decoder`, `sram_columns`, the top `sram64x4`) and the estimated wire loads. `sram_array.spice` is typed out by `scripts/sram_array.tcl`. |
| `benches/` | ngspice decks, one a bench. `pattern.txt` holds the 16 checkerboard words, from which `scripts/stimulus.tcl` types out `checkerboard.spice` and `alternate.spice`. |
| `tcl/` | Measurement code run after a deck: butterfly margins, read and write figures. |
| `tests/` | tcltest files, their inputs in `tests/cases/`, and the planted fault patches in `tests/faults/`. |
| `doc/` | The design review table and the log of design failures. |

## Run time

RUN_TIME
