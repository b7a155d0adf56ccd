# dufband mixer real-number model

`model/dufband_mixer.sv` is a real-number SystemVerilog model of the macro for chip simulation in Verilator. It gives the IF level, the conversion gain and the SSB noise figure for a tone at any RF in either range, with the control logic of `rtl/dufband_ctrl.sv` in front of it, and it follows the bias as it wakes after `en` rises. It is a small-signal model: it has no compression, no intermodulation and no LO leakage.

## Ports

| Port | Direction | Type | Function |
| --- | --- | --- | --- |
| `en` | input | logic | Enables the macro |
| `range` | input | logic | 0: low range, 24.25 to 29.5 GHz; 1: high range, 37 to 43.5 GHz |
| `rf_code` | input | logic [3:0] | RF array code |
| `if_code` | input | logic [3:0] | IF array code |
| `rf_ghz` | input | real | RF tone frequency, GHz |
| `rf_dbm` | input | real | Available RF power from the 100 ohm source, dBm |
| `lo_ghz` | input | real | LO frequency, GHz |
| `lo_dbm` | input | real | Available LO power, dBm (0 dBm is the bench's level) |
| `if_ghz` | output | real | IF tone frequency, the distance between RF and LO, GHz |
| `if_dbm` | output | real | IF power into 50 ohm, dBm; -200 while the bias is off |
| `gain_db` | output | real | Available power gain, RF source to IF load, dB |
| `nf_ssb_db` | output | real | SSB noise figure, dB, an estimate from `.noise` |

## Equations

Each block is a few lines of `dufband_mixer_analog`:

- **Gm stage.** Its short-circuit output current per volt of source, `gm_y_ms`, interpolated between the two edges of the range.
- **RF resonator.** Two coupled windings with the inductance, coupling and Q of `spice/coils.spice`, loaded at each port by the admittance that the blocks present there: the Gm stage's output and the primary bank, and the quad's input and the secondary bank. Each port's admittance is its code-0 value plus one step for each bit that the code sets (`rf_pri_*`, `rf_sec_*`), and the quad's input moves by `quad_lo_*` under the LO.
- **Quad.** The IF current per volt across its emitters, `quad_gconv_ms`. It comes from the fundamental of the quad's transfer at 16 frozen LO phases, scaled by one transient of the quad block at the middle of each range, which carries the switching dynamics that frozen phases miss. Another LO level scales it by the fundamental of the pair's tanh switching function.
- **IF resonator and buffer.** The same coupled-winding formula with the IF coil's winding capacitance, the port admittances of the IF array, the quad's output and the buffer's input (`if_pri_*`, `if_sec_*`), and the buffer's gain `buffer_gain`.
- **Noise.** The Gm stage's noise factor with its resonator, and the equivalent noise currents of the quad, the IF resonator and the buffer at the IF primary, each referred to the RF input through the model's own gain and summed into the SSB noise factor. The quad's noise is the average of `.noise` runs at 16 frozen LO phases, because ngspice has no periodic noise analysis, so the figure is an estimate.
- **Wake-up.** The gain rises as one exponential that reaches 2 % of its final value at the bias block's wake time, `wake_ns`.

## Parameters

The parameters of one corner are a generated file of `localparam` lines, which the model includes. `model/dufband_parameters_tt.svh` holds the typical corner and is the default. Every parameter comes from block runs of the drawn core, extracted, at the corner. Nothing is fitted to the whole mixer's transient.

## Building

`make model` builds the model with its typical parameters into `build/model/`. It runs this command from the repository's root:

```
verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module model_tb \
    +incdir+model model/model_tb.sv model/dufband_mixer.sv rtl/dufband_ctrl.sv \
    --Mdir build/model -o model_tb
```

The sources include the logic's RTL, `rtl/dufband_ctrl.sv`, because the model puts the control logic in front of its analog part. The include path `+incdir+model` lets the model find `dufband_parameters_tt.svh`. Then run the model's bench:

```
./build/model/model_tb +rf_ghz=28 +trim=1
```

`model/model_tb.sv` trims the model as the transistor benches trim the macro and prints its codes, gain and noise figure. `make model-sweep` runs the block runs at tt, rewrites the typical parameters and records every code across both ranges in `doc/records/model_sweep_tt.txt`.

## Another corner

The model bench of `signoff/dufband.toml` runs the block runs at a corner, writes that corner's parameters and builds the model with them. To run it at ss alone, with no mismatch samples, into a folder of its own:

```
signoff sim signoff/dufband.toml model --corner ss --samples 0 --out build/model_ss
```

It took about 9 minutes a corner in the CI runs that the main README names, and it runs up to four ngspice processes at once. It prints the model's noise figure and its gain error against the transistors, and leaves these files in its run folder, `build/model_ss/spec/model/ss/`:

| File | Contents |
| --- | --- |
| `dufband_parameters.svh` | The parameters at ss |
| `obj/model_tb` | The model and its bench, built with those parameters |
| `blocks/`, `transistors/` | The block runs and the whole mixer's transient at 28 GHz |

To build the model at that corner yourself, give Verilator the parameter file's name and folder in place of the typical ones:

```
verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module model_tb \
    +incdir+build/model_ss/spec/model/ss +define+DUFBAND_PARAMETERS=\"dufband_parameters.svh\" \
    model/model_tb.sv model/dufband_mixer.sv rtl/dufband_ctrl.sv \
    --Mdir build/model_ss/obj -o model_tb
./build/model_ss/obj/model_tb +rf_ghz=28 +trim=1
```

## Accuracy

The model bench of `signoff/dufband.toml` compares the model with the whole mixer's transient at 28 GHz at each corner, at the codes of the transistors' trim, and prints the magnitude of the difference as `gain_error_db`. `doc/records/model_sweep_tt.txt` sets the model against the transistors' gain sweep at tt across both ranges.
