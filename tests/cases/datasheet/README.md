# Datasheet test inputs

These files feed `tests/test_meas_datasheet.py` and let you develop the model's two plots in `doc/plots/plot_datasheet.py` before the model's sweep exists.

| File | What it holds |
| --- | --- |
| `sweep.csv` | A made-up sweep in the columns of `build/model_sweep/sweep.csv`: both ranges, codes 0 to 15, eight RF frequencies each. Its gain is a parabola around a peak that falls by 0.4 GHz a code in the low range and 0.35 GHz in the high range; it is no simulation. |
| `missing_column.csv` | A sweep without the `nf_ssb_db` column. |
| `garbled.csv` | A sweep whose second row holds `n/a` as its gain. |
| `duplicate.csv` | A sweep that holds one range, RF code and frequency twice. |

You plot the made-up sweep with `python3 doc/plots/plot_datasheet.py --sweep tests/cases/datasheet/sweep.csv --only model --out build/plots`.
