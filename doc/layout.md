# Array layout

The 16 by 16 array of 6T cells, its replica column and its dummy row are drawn
in Magic from the scripts in `layout/`, under the ordinary logic rules.
Both halves of the cell are one drawing moved sideways, never mirrored, so
that the pairs match in orientation. The array mirrors rows and columns so
that bitline contacts, substrate taps and supply diffusions are shared. Word
lines run across each row in metal 2 and bitlines down each column in metal 1.
The replica column sits at the far end of every row, with its own gates (the
top one on `dwl`, the rest on ground). A grounded metal 1 track runs down the
boundary between column 15 and the replica column, tied to the ground rail of
every row, so that the replica bitline's fall before `sae` does not reach
`bl15` (0.077 fF of coupling left, against 1.58 fF without it). The dummy row
at the top carries `dwl` across all 16 columns over 32 access gates whose
bitline contacts are left out.
