# Results

## 1 Generated files

`make results` (run by `make` after `signoff run` on every configuration) copies each
configuration's table and figures from build/signoff/NAME/spec/ into NAME.table.md and
NAME.values.csv here. They are not edited by hand; `make` writes them again.

## 2 Netlists

signoff's status reads "on the schematic" for a run in which any cell is a schematic. In
every row of lpf, biquad1 is simulated from its extracted layout inside the filter and the
other cells from their schematics. The rows of biquad1 are from its extracted block alone.
