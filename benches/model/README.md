# Model bench

`model_bench.py` is the command bench `model` of `signoff/dufband.toml`. At the corner that signoff sets, it runs the block runs that give the real-number model its parameters, writes them into `dufband_parameters.svh`, builds the model in Verilator, and runs the whole mixer's gain transient at 28 GHz on transistors beside them. It prints the model's SSB noise figure (`nf_ssb_db`, row nf_28) and the magnitude of the model's gain error against the transistors at the codes that their trim chose (`gain_error_db`, row model_agree).

Each run reads only what the model uses. Every parameter that `write_parameters()` writes comes from one of the runs below, except the coil values, which the bench reads from `spice/coils.spice`.

## What it runs

Each run is one ngspice process on one thread, in its own folder under `blocks/` or `transistors/`.

| Run | Deck | Circuit | Analyses | Parameters |
| --- | --- | --- | --- | --- |
| `range_0`, `range_1`: ports | `ports.sp` | whole mixer with the RF and IF coils opened (`open_coils.spice`) | operating point; AC at the range's edges and middle for codes 0, 1, 2, 4, 8 and 15; in `range_0` alone, AC at 7, 8 and 9 GHz for the same codes; the LO's swing at the bases; the Gm stage's output current | `rf_pri_*`, `rf_sec_*`, `gm_y_ms`, `quad_base_v`; from `range_0`, `if_pri_*`, `if_sec_*`, `buffer_gain` |
| `range_0`, `range_1`: frozen phases | `quad_phases.sp` | the same, with the quad's bases, the tail's gate and the tail loop's output frozen through 1 H | AC at the range's edges and middle at phases 0 to 8 of 16 | the shape of `quad_gconv_ms` |
| `range_0`, `range_1`: quad transient | `quad_convert.sp` | the quad with its bias in the RF coil's secondary with the RF array, the LO on | AC at rest; transient of 7 ns at 27 GHz (0.76 ps step) or 40 GHz (0.51 ps step) | the scale of `quad_gconv_ms`, `quad_lo_g_ms`, `quad_lo_c_ff` |
| `wake` | `benches/core/bias_wake.sp` | the bias block into its loads | transient of 405 ns | `wake_ns` |
| `noise_low` | `noise_runs.py` at 28 GHz | resistor check; whole mixer; the quad and IF chain alone | the trim and `.noise` at 28 GHz; `.noise` at 8 GHz at phases 0 to 8 of 16 | `gm_noise_factor` of the low range, `quad_noise_a2hz`, `ifres_noise_a2hz`, `buffer_noise_a2hz` |
| `noise_high` | `noise_runs.py` at 41 GHz, front end alone | resistor check; whole mixer | the RF half of the trim and `.noise` at 41 GHz | `gm_noise_factor` of the high range |
| `transistors` | `benches/gain.sp` | whole mixer | its trim and its transient at 28 GHz | none: the codes and the gain that the model is judged against |

The frozen phases need only half a period. The bases are forced to their rest voltage plus or minus the LO's amplitude times cos(phase), and cos(2 pi k / N) = cos(2 pi (N - k) / N), so phase N - k repeats phase k. The bench runs phases 0 to N/2 and mirrors them (`meas.model.mirror_phases`) before it averages over the period.

The integration method and tolerances (`.options method=gear reltol=1e-4`) sit in each deck's netlist, where a `reset` cannot drop them.

## How many runs at once

The bench runs at most min(4, cores) ngspice processes at once, the transistors' transient among them: two on a 2-core machine, and one at a time on one core. The transient starts first, then the block runs, the longest first. The bench sets no time limit of its own; signoff's `minutes` is the only one.

## Cost

CPU time (user plus system) of each run at tt, each run alone, on one extracted netlist, before and after the runs were cut to what the model reads. The machine was shared, and one deck run twice differed by 13 %, so read the small differences with care.

| Run | Before, s | After, s | What changed |
| --- | --- | --- | --- |
| `range_0` ports | 40 | 39 | three IF points where there were nine; the model reads the outer two, and ngspice drops the stop of a two-point sweep |
| `range_0` frozen phases | 42 | 26 | 9 of 16 phases |
| `range_0` quad transient | 167 | 127 | 0.76 ps step at 27 GHz, from 0.5 ps |
| `range_1` ports | 33 | 23 | no IF ports |
| `range_1` frozen phases | 41 | 28 | 9 of 16 phases |
| `range_1` quad transient | 219 | 216 | none |
| `wake` | 46 | 40 | none |
| `noise_low` | 134 | 61 | 9 phases on the quad and IF chain alone, `.noise` alone at each |
| `noise_high` | 81 | 42 | no IF phases and no IF trim |
| all block runs | 802 | 600 | |

The transistors' transient (`benches/gain.sp`) took about 245 s at tt beside them. Before these cuts, on the netlist extracted before the bias block and the quad's tail were redrawn, the block runs took 1051 s and the transient 466 s.

## Checks on the cuts

These were measured once and are not run in CI.

- **The quad and IF chain alone.** The IF chain's noise runs on a netlist of the quad with its bias, the RF coil's secondary with the RF array, the IF coil, the IF array and the IF buffer into 50 ohm, at the codes of the whole mixer's trim. Against the same runs on the whole mixer, on one netlist, the four figures agree within 0.34 %, which moves the noise figure by less than 0.002 dB:

  | Figure | tt | ss |
  | --- | --- | --- |
  | `quad_noise_a2hz` | +0.016 % | +0.010 % |
  | `ifres_noise_a2hz` | -0.027 % | -0.063 % |
  | `buffer_noise_a2hz` | +0.337 % | +0.233 % |
  | `ztrans_ohm` | -0.019 % | +0.006 % |

  `noise_runs.py --whole-mixer` repeats the whole-mixer side.
- **Z_T from the `.noise` run.** The transimpedance is the `.noise` run's own transfer, the square root of `onoise_spectrum` over `inoise_spectrum`, where an AC run used to follow at each phase with its own operating point. At tt the two agree within 5e-10.
- **The quad transient's step.** The step keeps 2 pi f h at or under 0.13 at the transient's RF: 0.76 ps at 27 GHz and 0.51 ps at 40 GHz. Gear integration lowers a tank by about (2 pi f h)^2 / 3, and the quad's admittance under the LO is the transient's admittance less the AC run's at rest, so it carries that error. At tt and 27 GHz, against a 0.25 ps run, the 0.76 ps step reads the conversion 0.10 % high and the quad's capacitance under the LO 4.6 fF high. That moves the model's gain at 28 GHz by -0.027 dB and its noise figure by +0.024 dB; a 0.5 ps step moves them by -0.006 and +0.004 dB.
- **The quad transient's window.** The tail's replica loop settles after the LO starts, while the transient reads its last 4 ns up to 7 ns. In a 25 ns run at ss_cold and 27 GHz, the conversion from the window ending at 7 ns lies 0.09 % under the one ending at 25 ns, and the windows ending at 9 to 23 ns lie within 0.13 % of it, so 7 ns stays. The 25 ns run costs about four times the CPU time of the 7 ns run.

# Block noise runs

`noise_runs.py` gives the real-number model its noise parameters at one corner. ngspice has no periodic noise analysis and its devices are silent in a transient, so the parameters come from `.noise` runs on the corner's extracted core, in three parts:

1. **Resistor check.** The kit's rppd and rhigh (0.5 um by 20 um) and an ideal resistor each sit alone on a node fed by a 1 A AC current, at 1 GHz. Each output density is divided by 4 k T Re(Z). The ideal resistor must give 1.000, or the run stops. A kit resistor outside 0.9 to 1.1 also stops the run, because the runs below would then need an explicit noise source next to each such resistor.
2. **Front end at f_RF.** The whole mixer with the LO at rest and the RF code that the trim picks. One source drives RF through an ideal balun and 50 ohm a side, and the output is taken across the RF resonator's secondary. The fixture's own source resistors are opened for this run, so they are not counted twice. The deck includes `benches/trim.spice`; a front end alone takes only its RF half, up to the line `* pick the IF code`, and stops if that line is missing.
3. **Quad and IF chain at 8 GHz, frozen LO phases.** The quad with its bias, the RF coil's secondary with the RF array, the IF coil, the IF array and the IF buffer into 50 ohm, held at the codes that the trim picked. N phases (16 by default) over one LO period, equally spaced in time, so each phase has the same weight; phases 0 to N/2 run, and the rest mirror them. At each phase, a DC source forces each base of the quad through 1 H, which is a short at DC and open at 8 GHz. The forced level is the rest voltage from an operating point, plus or minus the LO amplitude at the base times cos(phase). The amplitude comes from an AC run of the LO path at f_LO, with 0.447 V peak a side behind 50 ohm. The output is `if_out`. An ideal differential current into the IF primary (in at the p side, out at the n side) is the `.noise` input, so the run's own transfer gives the transimpedance Z_T at each phase. Each group's output noise is referred to a current into the primary, i_n^2 = v_n^2 / |Z_T|^2, with that phase's Z_T, and then averaged over the phases.

The device contributions come from ngspice's spectral density plot (`set sqrnoise`, a points-per-summary count of 1, `write` in ASCII). The code sums each device's own vector and leaves out its generators, and checks that the devices add up to `onoise_spectrum`. `meas/noise.py` holds this measurement code.

## Groups

The code groups devices by instance path. A path takes the named instance and everything below it.

| Run | Group | Instances |
| --- | --- | --- |
| RF | source | `rsource_p`, `rsource_n` (the two 50 ohm resistors), and the fixture's opened `rrf_p`, `rrf_n` |
| RF | gm | `xdut.xcore.xgm`, `xdut.xgmcoil`, `xdut.xcore.xbias` |
| RF | rfres | `xdut.xrfcoil`, `xdut.xcore.xrfarray` |
| RF | quad | `xdut.xcore.xquad`, reported only: item 3 counts the quad's own noise |
| IF | quad | `xquad`, with its LO network and the primary's damping resistor, which sit in that cell |
| IF | ifres | `xifcoil`, `xifarray` |
| IF | buffer | `xifbuf` |
| both | others | everything else: at RF the logic and the bench's reference; at IF the bias with its stand-in for the Gm pair, the RF coil and array, the LO's 50 ohm, the 50 ohm load and the bench's reference |

With `--whole-mixer`, the IF groups take the whole mixer's paths: `xdut.xcore.xquad`; `xdut.xifcoil` and `xdut.xcore.xifarray`; `xdut.xcore.xifbuf`.

The core's routes are inductors and capacitors, so they make no noise and need no group. All of the bias is counted with the Gm stage at RF. At 28 GHz and tt, its share at the secondary is below 1e-6 of the Gm stage's. A resistive route or a new noisy instance would land in `others`, which is printed.

## Parameters

| Name | Unit | Meaning |
| --- | --- | --- |
| `gm_noise_factor` | linear | F_gm = (source + gm + rfres) / source at the secondary, the source at the corner's temperature |
| `gm_noise_factor_290k` | linear | the same with the source at 290 K: 1 + (F_gm - 1) T / 290 K |
| `temp_c` | C | the corner's temperature, at which every density is taken |
| `f_rf_ghz` | GHz | RF frequency of the front-end run |
| `rf_code`, `if_code` | | codes that the trim picked; a front end alone gives no `if_code` |
| `source_noise_v2hz`, `gm_noise_v2hz`, `rfres_noise_v2hz` | V^2/Hz | group densities across the secondary, differential |
| `quad_rest_rf_noise_v2hz`, `others_rf_noise_v2hz` | V^2/Hz | the quad at rest and the rest at the secondary, for the record |
| `rf_transfer_vv` | V/V | secondary voltage over the differential open-circuit source voltage at f_RF |
| `quad_noise_a2hz`, `ifres_noise_a2hz`, `buffer_noise_a2hz` | A^2/Hz | equivalent differential noise currents into the IF primary, phase-averaged |
| `others_if_noise_a2hz` | A^2/Hz | the same for `others`, for the record |
| `ztrans_ohm` | ohm | \|Z_T\| = \|v(if_out) / i_in\| at 8 GHz, averaged over phases |
| `ztrans_spread_ohm` | ohm | largest minus least \|Z_T\| over phases |
| `base_rest_v`, `base_swing_v` | V | the quad's base voltage at rest and the LO amplitude at the base |
| `quad_noise_phaseK_a2hz` | A^2/Hz | the quad's current at phase K, phase = 2 pi K / N |
| `rppd_noise_ratio`, `rhigh_noise_ratio` | | output density over 4 k T Re(Z); 1.0 is full thermal noise |

A front end alone stops after `rf_transfer_vv` and the resistor ratios.

## Running

`noise_parameters(folder, header, netlist, vdd, rf_ghz, phases=16, if_chain=True, whole_mixer=False)` returns the parameters as a dict. Each value is a float, except the codes, which are ints, and the per-phase figures, which are a list. The number of phases must be even. With `if_chain=False` only the resistor check and the front end run. The function writes its decks, logs and outputs into `folder`. It stops with an error on any ngspice error, missing vector or failed check.

From a signoff command bench, the script takes the header, netlist, folder and vdd from the `SIGNOFF_` variables. It prints each parameter as `name = value`, with progress lines between them. `--front-end-only` and `--whole-mixer` set the two options:

```
[[bench]]
name = "noise"
command = "python3 benches/model/noise_runs.py --rf-ghz 28"
cell = ["dufband_gm", "dufband_rfarray", "dufband_quad", "dufband_ifarray", "dufband_bias", "dufband_ifbuf", "dufband_ctrl"]
minutes = 10
```

To check it while you work, put that bench in a scratch configuration that has `include = "signoff/dufband.toml"` and its own `name`. Then run `signoff sim CONFIG noise --corner tt --out build/noise_tt`. Outside signoff, give `--dir`, `--header`, `--netlist` and `--vdd`.
