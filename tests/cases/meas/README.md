# Measurement test inputs

These files feed the tests `tests/test_meas_*.py`. The tests read them and
do not run ngspice.

## Simulator outputs

Each `.txt` below was written by ngspice 45 from the deck of the same name.
If you change a deck, run `ngspice -b NAME.sp` in this folder to write its
output again.

| deck | analysis | what the file holds | known answer |
| --- | --- | --- | --- |
| `tran_divider.sp` | transient, 0 to 3 ns | `v(a)`, `v(b)`, `i(v1)`, real, on a non-uniform time base | `v(b)` is a 0.5 V sine at 1 GHz |
| `ac_lowpass.sp` | AC, 1 MHz to 1 GHz | `wrdata all`: complex `a`, `b`, `v1#branch` and a copy of the scale | `b` = 1 / (1 + j 2 pi f 1 ns) |
| `sp_attenuator.sp` | S-parameters, 1 to 60 GHz | the 16 vectors `S_1_1` to `S_4_4` | Sdd21 = 0.5, K = 2.125, mu = 4 |
| `sp_forward.sp` | S-parameters, 1 to 3 GHz | `wrdata all` of a one-way four-port | S31 = 0.25, S42 = 0.5, S13 = S24 = 0 |

## Broken inputs

Each file below must make the reader raise `MeasurementError`.

| file | fault |
| --- | --- |
| `empty.txt` | no lines at all |
| `no_header.txt` | numbers only; written without `set wr_vecnames` |
| `garbled.txt` | one value is not a number |
| `missing_column.txt` | one row lacks its last column |
| `nan.txt` | one value is `-nan` |
| `duplicate_name.txt` | `v(a)` twice under a `time` scale |
| `scale_mismatch.txt` | a second `time` column that differs from the scale |
| `sp_missing.txt` | `sp_attenuator.txt` without `S_3_2` |
