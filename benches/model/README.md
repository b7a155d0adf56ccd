# Block noise runs

`noise_runs.py` gives the real-number model its noise parameters at one corner. ngspice has no periodic noise analysis and its devices are silent in a transient, so the parameters come from `.noise` runs of the whole mixer, on the corner's extracted core, in three parts:

1. **Resistor check.** The kit's rppd and rhigh (0.5 um by 20 um) and an ideal resistor each sit alone on a node fed by a 1 A AC current, at 1 GHz. Each output density is divided by 4 k T Re(Z). The ideal resistor must give 1.000, or the run stops. A kit resistor outside 0.9 to 1.1 also stops the run, because the runs below would then need an explicit noise source next to each such resistor.
2. **Front end at f_RF.** The whole mixer with the LO at rest and the RF code that the trim picks. One source drives RF through an ideal balun and 50 ohm a side, and the output is taken across the RF resonator's secondary. The fixture's own source resistors are opened for this run, so they are not counted twice.
3. **Quad and IF chain at 8 GHz, frozen LO phases.** N phases (16 by default) over one LO period, equally spaced in time, so each phase has the same weight. At each phase, a DC source forces each base of the quad through 1 H, which is a short at DC and open at 8 GHz. The forced level is the rest voltage from an operating point, plus or minus the LO amplitude at the base times cos(phase). The amplitude comes from an AC run of the LO path at f_LO, with 0.447 V peak a side behind 50 ohm. The output is `if_out`, and the run uses the IF code that the trim picks. An ideal differential current into the IF primary (in at the p side, out at the n side) gives the transimpedance Z_T at each phase. Each group's output noise is referred to a current into the primary, i_n^2 = v_n^2 / |Z_T|^2, with that phase's Z_T, and then averaged over the phases.

The device contributions come from ngspice's spectral density plot (`set sqrnoise`, a points-per-summary count of 1, `write` in ASCII). The code sums each device's own vector and leaves out its generators, and checks that the devices add up to `onoise_spectrum`. `meas/noise.py` holds this measurement code.

## Groups

The code groups devices by instance path. A path takes the named instance and everything below it.

| Run | Group | Instances |
| --- | --- | --- |
| RF | source | `rsource_p`, `rsource_n` (the two 50 ohm resistors), and the fixture's opened `rrf_p`, `rrf_n` |
| RF | gm | `xdut.xcore.xgm`, `xdut.xgmcoil`, `xdut.xcore.xbias` |
| RF | rfres | `xdut.xrfcoil`, `xdut.xcore.xrfarray` |
| RF | quad | `xdut.xcore.xquad`, reported only: item 3 counts the quad's own noise |
| IF | quad | `xdut.xcore.xquad`, with its LO network and the primary's damping resistor, which sit in that cell |
| IF | ifres | `xdut.xifcoil`, `xdut.xcore.xifarray` |
| IF | buffer | `xdut.xcore.xifbuf` |
| both | others | everything else: the source, Gm side and bias at IF, the 50 ohm load, the logic and the bench's reference |

The core's routes are inductors and capacitors, so they make no noise and need no group. All of the bias is counted with the Gm stage at RF. At 28 GHz and tt, its share at the secondary is below 1e-6 of the Gm stage's. A resistive route or a new noisy instance would land in `others`, which is printed.

## Parameters

| Name | Unit | Meaning |
| --- | --- | --- |
| `gm_noise_factor` | linear | F_gm = (source + gm + rfres) / source at the secondary, the source at the corner's temperature |
| `gm_noise_factor_290k` | linear | the same with the source at 290 K: 1 + (F_gm - 1) T / 290 K |
| `temp_c` | C | the corner's temperature, at which every density is taken |
| `f_rf_ghz` | GHz | RF frequency of the front-end run |
| `rf_code`, `if_code` | | codes that the trim picked |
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

## Running

`noise_parameters(folder, header, netlist, vdd, rf_ghz, phases=16)` returns the parameters as a dict. Each value is a float, except the codes, which are ints, and the per-phase figures, which are a list. The function writes its decks, logs and outputs into `folder`. It stops with an error on any ngspice error, missing vector or failed check.

From a signoff command bench, the script takes the header, netlist, folder and vdd from the `SIGNOFF_` variables. It prints each parameter as `name = value`, with progress lines between them:

```
[[bench]]
name = "noise"
command = "python3 benches/model/noise_runs.py --rf-ghz 28"
cell = ["dufband_gm", "dufband_rfarray", "dufband_quad", "dufband_ifarray", "dufband_bias", "dufband_ifbuf", "dufband_ctrl"]
minutes = 10
```

To check it while you work, put that bench in a scratch configuration that has `include = "signoff/dufband.toml"` and its own `name`. Then run `signoff sim CONFIG noise --corner tt --out build/noise_tt`. Outside signoff, give `--dir`, `--header`, `--netlist` and `--vdd`. One run at one RF frequency takes about a minute on one ngspice thread. The trim takes about half of that.
