# Crossings of the ranges

The five corners pair each process with one end of the supply and temperature
ranges. The runs below take the shortest bench of each block at the
combinations that the corners leave out. They come from one `make crossings`
at the commit "Describe the datasheet's read cycle with the latch nodes and
the tail's level", with the bit cell and the array (one pulling replica cell,
the replica bitline shielded) extracted and the periphery on its schematic,
40 fixed-seed mismatch samples
where a row has samples. Each run is `signoff sim signoff/sram64x4.toml BENCH`
with the corner and settings of its line, and its folder is
`build/crossings/NAME/BENCH`.

| Name | Process, supply, temperature | Settings |
|---|---|---|
| `ss_1v62_85c` | ss, 1.62 V, 85 C | `--corner ss_cold --at temp=85` |
| `ff_1v62_m40c` | ff, 1.62 V, -40 C | `--corner ff_hot --at vdd=1.62 --at temp=-40` |
| `ff_1v98_m40c` | ff, 1.98 V, -40 C | `--corner ff_hot --at temp=-40` |
| `sf_1v62_m40c` | sf, 1.62 V, -40 C | `--corner sf_hot --at temp=-40` |
| `fs_1v62_85c` | fs, 1.62 V, 85 C | `--corner fs_cold --at temp=85` |
| `tt_1v62_25c` | tt, 1.62 V, 25 C | `--corner tt --at vdd=1.62` |
| `tt_1v98_25c` | tt, 1.98 V, 25 C | `--corner tt --at vdd=1.98` |

## Cell margins and sense offset

The butterfly rows are defined at 1.62 V and set that supply themselves, so
`ff_1v98_m40c` ran its butterfly at 1.62 V, the same as `ff_1v62_m40c`;
`tt_1v98_25c` names the supply and ran at 1.98 V. The sense offset runs at the
crossing's own supply.

| Name | Read SNM mean (mV) | Sigma (mV) | Mean - 6.4 sigma (mV) | Write margin mean (mV) | Sigma (mV) | Mean - 6.4 sigma (mV) | Offset sigma (mV) |
|---|---|---|---|---|---|---|---|
| `ss_1v62_85c` | 365.8 | 5.44 | 331.0 | 695.6 | 7.45 | 647.9 | 9.40 |
| `ff_1v62_m40c` | 386.7 | 5.38 | 352.3 | 712.7 | 7.73 | 663.2 | 8.66 |
| `ff_1v98_m40c` | 386.7 | 5.38 | 352.3 | 712.7 | 7.73 | 663.2 | 9.07 |
| `sf_1v62_m40c` | 350.7 | 5.64 | 314.6 | 716.9 | 7.68 | 667.7 | 9.23 |
| `fs_1v62_85c` | 392.7 | 5.37 | 358.3 | 693.3 | 7.17 | 647.4 | 9.33 |
| `tt_1v62_25c` | 374.5 | 5.41 | 339.9 | 703.7 | 7.58 | 655.2 | 9.06 |
| `tt_1v98_25c` | 419.7 | 5.21 | 386.4 | 830.1 | 7.28 | 783.5 | 9.84 |

Every crossing clears the read SNM goal (90 mV) and the write margin goal
(150 mV); the lowest read figure, 314.6 mV at sf and -40 C, lies above the
281.5 mV of sf_hot.

## Standby at the fast crossings

| Name | Standby (uA) | Clock parked high (uA) | Data out drift (mV) |
|---|---|---|---|
| `ff_1v62_m40c` | 0.0039 | 0.0039 | 0.0000030 |
| `ff_1v98_m40c` | 0.0052 | 0.0052 | 0.0000033 |

Both are far below the 2 uA limit, which binds at ff_hot.

## Read and write at the slowest and fastest crossings

| Name | Words | Latch split where the tail turns on (mV) | Sense inputs at sae (mV) | Access (ns) | Unselected word line (mV) | Precharge after word line (ns) |
|---|---|---|---|---|---|---|
| `ss_1v62_85c` | 16 | 284.0 | 527.6 | 2.808 | 40.2 | 0.454 |
| `ff_1v98_m40c` | 16 | 343.9 | 694.6 | 1.294 | 35.6 | 0.158 |

Both checkerboards read back all 16 words. The split at ss and 85 C, which
the earlier read path left at 101.3 mV on the sense inputs at `sae`, now
holds 284.0 mV on the latch nodes where the tail turns on, and against the
offset sigma of that crossing (9.40 mV) it leaves a sense margin of 223.8 mV,
above the goal of 30 mV. Every offset search at every crossing resolved. No
block stopped working and no row was missed at a crossing, so no case was
added to the configuration.
