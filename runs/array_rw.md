# Array write and read at full rails

benches/array_rw.sp writes rows 0, 5, 6 and 15 with the checkerboard and its
inverse, reads them, then writes the opposite data and reads again. Rows 5 and
6 are read back to back with ADDR changing at the falling edge of CLK. It was
run on the schematic with `signoff sim` from a scratch configuration that listed
the same array leaves as signoff/zebret.toml, before array.spice included
bitcell_array.spice itself; `make array-check` repeats it into runs/array_rw.txt
and was not run for this record.

| Figure | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C |
|---|---|---|
| bit_errors | 0 | 0 |
| next_row_errors | 0 | 0 |
| stray_wordline_mv, row 6 wordline while row 5 is read | 9.8 | 5.5 |
| VM drop, least and greatest (mV) | -4.1, 20.2 | -2.8, 12.7 |
| VSL rise, least and greatest (mV) | -1.5, 17.5 | -1.4, 13.2 |
| wall time | 17 min | 16 min |
