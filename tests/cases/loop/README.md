# Loop-gain test inputs

These files feed `tests/test_meas_loop.py`. The tests read them and do not run ngspice.

## Simulator output

`two_pole_series.txt` and `two_pole_shunt.txt` were written by ngspice 45 from `two_pole.sp`. If you change the deck, run `ngspice -b two_pole.sp` in this folder to write them again.

| deck | analysis | what the files hold | known answer |
| --- | --- | --- | --- |
| `two_pole.sp` | AC, 1 kHz to 20 GHz, 20 points a decade, twice | `loop_voltage` and `loop_current` of the series voltage run and of the shunt current run, broken as in `benches/tail_loop.sp` | T = 1000 / ((1 + s / 2 pi 1 MHz)(1 + s / 2 pi 1 GHz)): 60 dB, crossover 786 MHz, margin 51.9 degrees |

## Made from the simulator output

| file | what it holds | expected result |
| --- | --- | --- |
| `garbled_shunt.txt` | `two_pole_shunt.txt` with one value written as `1.2345e-0x` | the reader raises |
| `short_shunt.txt` | `two_pole_shunt.txt` without its last point | the two sweeps differ; the reader raises |
| `no_current_series.txt` | `two_pole_series.txt` without `loop_current` | the reader raises |
