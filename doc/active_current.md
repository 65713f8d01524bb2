# Active current by block

The macro's active current splits over its blocks as below, from one run of
`make active_blocks` at tt (the same stimulus on a copy of the top netlist
with a supply for each block, extracted array, schematic periphery, run at the
commit "Record make crossings on the shielded array with its later sense
enable"):

| Block | Current (uA) |
|---|---|
| control (registers, clock phases, replica detector, `sae` driver) | 55.76 |
| precharge | 27.30 |
| decoder (predecoders, word-line and dummy word-line drivers) | 20.56 |
| sense amplifiers and output latches | 9.36 |
| column mux and write drivers | 4.63 |
| array with replica column and dummy row | 0.01 |
| total | 117.62 |

The same run repeated at `reltol=1e-4` gave a total of 117.00 uA, 0.53% less.
