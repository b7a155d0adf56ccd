# Measurement package

The package `meas` turns ngspice outputs into the mixer's figures. Your bench
post script writes vectors with `wrdata`, reads them with `read_wrdata`, and
passes the arrays to the functions below. Every function raises
`meas.MeasurementError` (a `ValueError`) on a missing, garbled or
out-of-range input rather than return a doubtful figure.

## Writing the data

Before `wrdata`, set both variables in the control block:

```
set wr_singlescale
set wr_vecnames
wrdata out.txt v(outp) v(outn)
```

ngspice 45 then writes one header line of names and one row of numbers a point.

| vector | columns | header |
| --- | --- | --- |
| scale (`time`, `frequency`) | one, real | its name once |
| real vector (transient) | one | its name once |
| complex vector (AC, `sp`) | two, real then imaginary | its name twice |

An `sp` analysis names its results `S_i_j`, `Y_i_j` and `Z_i_j`, where
`S_i_j` is the wave out of port i over the wave into port j. Write the 16
`S_i_j` vectors by name, or write `all`.

## Functions

| module | function | returns |
| --- | --- | --- |
| `ngspice` | `read_wrdata(path)` | dict of name to array; float for the scale and real vectors, complex for complex ones |
| `tone` | `tone_phasor(t, v, f, grid_hz, periods, points_per_period=64, end=None)` | complex peak amplitude at f, phase of a cosine at t = 0, over the window before end if given |
| `tone` | `last_window(t, v, grid_hz, periods, end=None)` | (t, v) of the last whole-period window, before end if given |
| `gain` | `conversion_gain_db(vout_peak, vs_peak, r_source=100.0, r_load=50.0)` | float, dB |
| `gain` | `supply_power_mw(t, i_supply, vdd, grid_hz, periods)` | float, mW |
| `gain` | `image_rejection_db(wanted_if_peak, image_if_peak)` | float, dB, positive when the image converts less |
| `settling` | `settling_time(t, x, t_step, band=0.02, final_span=10e-9)` | `Settling(time, final)`: the time after t_step from which x stays within band of its final value |
| `settling` | `slowest(settlings)` | (name, `Settling`) of the slowest in a dict |
| `settling` | `window_means(t, x, start, width)` | (starts, means) of x over consecutive whole windows from start |
| `settling` | `extreme_windows(starts, means, final)` | (highest, lowest) as `Excursion(start, fraction)`, fraction = (mean - final) / final |
| `bandwidth` | `centred_bandwidth(f, mag_db, f_centre=8e9, drop_db=1.0)` | `Band(bandwidth, lower_edge, upper_edge, width, peak_db)` |
| `intercept` | `tone_levels_dbm(v_f1, v_f2, v_lower_im3, v_upper_im3, r_load=50.0)` | `ToneLevels` of the four bins' peak voltages |
| `intercept` | `oip3_dbm(v_f1, v_f2, v_lower_im3, v_upper_im3, r_load=50.0)` | `Intercept(oip3_dbm, lower_dbm, upper_dbm)` |
| `intercept` | `two_tone_oip3_dbm(t, v, f1, f2, grid_hz, periods, r_load=50.0)` | `Intercept` measured on a record |
| `intercept` | `power_dbm(v_peak, r_load=50.0)` | float, dBm |
| `intercept` | `two_tone_levels_dbm(t, v, f1, f2, grid_hz, periods, r_load=50.0)` | `ToneLevels(tone_lower_dbm, tone_upper_dbm, product_lower_dbm, product_upper_dbm)` in the intercept's bins |
| `intercept` | `two_tone_phasors(t, v, f1, f2, grid_hz, periods)` | phasors at f1, f2, 2 f1 - f2 and 2 f2 - f1, resampled 16 times finer than the record |
| `intercept` | `level_slope(input_dbm, output_dbm)` | float, least-squares slope in dB per dB |
| `intercept` | `floor_margin_db(levels, floor)` | float, dB, the lesser margin of the two products over the floor in their bins |
| `stability` | `read_sparameters(path, ports=4)` | (frequency, s) with s of shape (points, 4, 4) |
| `stability` | `differential_sparameters(frequency, s)` | Sdd, shape (points, 2, 2), 100 ohm reference |
| `stability` | `differential_stability(frequency, s, f_min=1e9, f_max=60e9)` | `Stability(k_min, k_frequency, mu_min, mu_frequency)` |
| `loop` | `tian_loop_gain(voltage_series, current_series, voltage_shunt, current_shunt)` | complex array, the loop gain T from Tian's two runs |
| `loop` | `loop_margin(frequency, loop_gain, least_gain_db=20.0)` | `LoopMargin(phase_margin_deg, crossover_hz, loop_gain_lf_db, loop_phase_lf_deg, crossings)`, the worst crossing |
| `loop` | `read_tian_runs(series_path, shunt_path)` | (frequency, T) from the two wrdata files |
| `noise` | `read_noise_raw(path)` | dict of name to float array from an ASCII raw file of the noise spectral densities |
| `noise` | `device_densities(vectors, point=0)` | (dict of device path to density, total), checked against `onoise_spectrum` |
| `noise` | `group_densities(devices, groups, rest="others")` | dict of group to summed density |
| `noise` | `phase_average(values, weights=None)` | float, weighted mean over LO phases |
| `noise` | `noise_transfer(vectors, point=0)` | float, \|output / input source\|, sqrt(onoise / inoise) |
| `noise` | `refer_to_current(output_density, transimpedance)` | float, A^2/Hz |
| `noise` | `noise_factor(source_density, added_densities)` | float, linear |
| `noise` | `thermal_ratio(density, resistance, temp_celsius)` | float, density over 4 k T R |
| `datasheet` | `read_sweep(path)` | list of `SweepRow(range, rf_code, if_code, rf_ghz, gain_db, nf_ssb_db)` from the model's sweep CSV |
| `datasheet` | `best_code_points(rows, range_name)` | the row of most gain at each RF frequency of a range, sorted by frequency |
| `datasheet` | `worst_point(f, values_db)` | (frequency, value) of the largest value, such as the worst S11 |
| `datasheet` | `normalised(x, final)` | x over its final value |

Frequencies are in Hz, times in seconds, voltages are peak values.

## Conventions

- **Common grid.** Every tone of a bench is a whole multiple of `grid_hz`. The
  measurements use the last `periods` periods of the grid, so your transient
  must run at least that long after it settles.
- **Supply current.** Pass the current into the macro. `i(vdd)` of a supply
  source is the current into its positive terminal, so you negate it.
- **Gain.** The source is differential, with open-circuit peak `vs_peak`
  behind `r_source`; the output is the peak across `r_load`.
- **Bandwidth.** The result is twice the smaller distance from `f_centre` to a
  band edge, so an off-centre band counts only its centred part. It is 0 when
  `f_centre` lies more than `drop_db` below the peak; the edges are then None.
- **Intercept.** The lower product (2 f1 - f2) pairs with f1, the upper one
  with f2; `oip3_dbm` is the worse side.
- **Noise.** Write the spectral density plot of a `.noise` run after
  `set sqrnoise` and `set filetype=ascii`, with a points-per-summary count,
  so that it holds one vector a device in V^2/Hz. A device's path is its
  instance path in lower case (`xdut.xcore.xgm.xq1.qnpn13g2`), and a group
  prefix takes that instance and everything below it.
  `noise_transfer` gives the run's own transfer from its input source, so
  a transimpedance needs no AC run beside the `.noise` run.
- **Stability.** Port order is input p, input n, output p, output n, all
  50 ohm. The sweep must cover the band.
