# Noise test inputs

These files feed `tests/test_meas_noise.py`. The tests read them and do not run ngspice.

## Simulator output

`resistor_pair.txt` was written by ngspice 45 from `resistor_pair.sp`. If you change the deck, run `ngspice -b resistor_pair.sp` in this folder to write it again.

| deck | analysis | what the file holds | known answer |
| --- | --- | --- | --- |
| `resistor_pair.sp` | noise at 1 and 2 MHz, 27 C | the spectral density plot of 1 kohm at the top level in parallel with 3 kohm in a subcircuit | total 4 k T 750 ohm; 1 kohm gives three quarters, 3 kohm one quarter |

## Written by hand

| file | what it holds | expected result |
| --- | --- | --- |
| `device_names.txt` | one point with the kit's device names: an OSDI resistor whose generator names hold spaces, a PSP device with two generators named alike, an HBT and a top-level resistor | four devices, 1e-18 V^2/Hz in all |
| `missing_device.txt` | `resistor_pair.txt` without the 1 kohm resistor's vectors | the devices do not add up to the total |
| `garbled.txt` | `resistor_pair.txt` with one value written as `nine` | the reader raises |
| `truncated.txt` | `resistor_pair.txt` without its last value | the reader raises |
| `ac_plot.txt` | an AC plot, complex | the reader raises |
