# Results

Generated files: `make results` (run by `make` after `signoff run` on every
configuration) copies each configuration's table and figures from
build/signoff/NAME/spec/ into NAME.table.md and NAME.values.csv here. Do not edit
them by hand; rerun `make`. The figures are from the schematic unless the
table's status says extracted.
