# dufband-mixer

dufband-mixer is a dual-band down-conversion mixer macro on IHP SG13G2. It takes RF from 24.25 to 43.5 GHz at a 100 ohm differential port, in a low range (24.25 to 29.5 GHz) and a high range (37 to 43.5 GHz), and delivers an 8 GHz IF into 50 ohm. It is meant for the IF-interface receive path of a 5G NR FR2 handset, where one mixer and one LO route replace a Gilbert cell per band group. The LO comes from outside, 8 GHz below RF, at 0 dBm. The macro powers down to under 2 uA and wakes within a symbol.

The design rests on a capacitor-tuned current-to-current coupled resonator (k = 0.38) between the Gm stage and the switching quad. Its two coupled modes sit about 1.3 apart in frequency, and one 4-bit cap_cmim code on both windings retunes them, so one resonator serves both ranges. The high range runs on code 0's upper peak.

## Block diagram

```
            iref  en range rf_code[3:0] if_code[3:0]
              |    |    |        |            |
          +--------+  +------------------------------+
          |  bias  |<-|  ctrl (SystemVerilog, sg13g2 |
          +--------+  |  cells): gating and decode   |
            |  |  |   +------------------------------+
            |  |  |        | band_low   | rf_sw     | if_sw
   rf_p  +--v--+--|--------v--+   +-----v----+  +---v------+
   rf_n->| Gm: common-base      |-->| xfmr_rf   |  | IF array |
         | npn13G2, xfmr_gm     |   | k = 0.38, |  +---+------+
         | gm boost             |   | step-down |      |
         +----------------------+   | + RF array|      |
                                    +-----+-----+      |
   lo_p  +--------------------------+     v       +----v------+   +---------+
   lo_n->| quad: npn13G2, tail sink,|------------>| xfmr_if   |-->| IF      |--> if_out
         | AC-coupled LO            |  IF current | k = 0.13  |   | buffer  |    50 ohm
         +--------------------------+             +-----------+   +---------+
```

## Results

The five core blocks (Gm stage, RF array, quad with its tail, IF array, bias) are drawn by one Magic script each, pass the kit's KLayout DRC and netgen LVS, and are simulated from their extracted netlists (capacitance only), with the three coil models and the core's route estimates of `spice/dufband_core.spice` put back. The IF buffer is not part of the drawn core and stays a schematic with estimated wire loads, and the control logic is its synthesised gate netlist on transistors. Because those two cells are schematics, `signoff` labels the whole-macro rows "on the schematic"; every drawn block in those runs is its extracted netlist. The model's rows come from `model/dufband_mixer.sv` in Verilator, with its parameters from block runs of the extracted core at each corner. The user's document is the datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), with every row at every corner.

The figures come from one whole run of `.ci/run` in a clean clone (the run that `make test` makes), named below the table, at the corners of the locked limits: tt (1.2 V, 27 C), ss (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff (1.32 V, -40 C). Mismatch rows take 8 fixed-seed samples at tt.

| Row | Limit | Result (worst corner) | Where | Source |
|---|---|---|---|---|
| convert_tt: gain at 28 GHz, tt | at least -6 dB | +0.72 dB | tt | extracted core |
| convert: gain at 28 GHz | at least -6 dB | -1.83 dB | ss | extracted core |
| gain_26: gain at 26 GHz | at least -6 dB | -2.92 dB | ss | extracted core |
| gain_41: gain at 41 GHz | at least -6 dB | -2.36 dB | ss | extracted core |
| gain_26_mismatch: 8 samples | at least -6 dB | -1.21 dB | tt, sample 5 | extracted core |
| gain_41_mismatch: 8 samples | at least -6 dB | -0.67 dB | tt, sample 5 | extracted core |
| if_bw: IF 1 dB bandwidth, RF at 26 GHz | at least 0.8 GHz | 0.89 GHz | ss_cold | extracted core |
| s11: worst across the selected range | at most -7 dB | -12.9 dB | ff, low range | extracted core |
| nf_28: SSB noise figure at 28 GHz, an estimate from `.noise` | at most 16 dB | 18.2 dB, **missed** (15.8 at tt, 15.2 at ss_cold, 13.3 at ff) | ss | model |
| wake: enable to every bias current within 2 % | at most 150 ns | 37.7 ns | ss | extracted core |
| power_down: supply current, en low | at most 2 uA | 1.20 uA | ff, 85 C | extracted core |
| power: supply power, LO excluded | at most 28 mW | 19.5 mW | tt | extracted core |
| gm_stability: least Rollett K, 1 to 60 GHz | at least 1 | 2.33 | ss_cold | extracted Gm stage with the core's routes |
| tail_loop_margin: phase margin of the tail's replica loop, LO off | at least 45 deg | 68.6 deg | tt | extracted core |
| model_agree: model against transistors, gain at 28 GHz | at most 1 dB | 0.25 dB | ff | model and extracted core |
| ctrl_bench: failed checks of the logic's bench around the model | 0 | 0 | one run | logic, Verilator |
| ctrl_reset: unknown outputs after reset | 0 | 0 | one run | RTL and gate netlist, Icarus |
| ctrl_slack_slow: worst slack, slow corner, 5 % derate | at least 0 ns | 1.20 ns | slow Liberty | logic, OpenROAD flow |
| ctrl_slack_fast: worst slack, fast corner, 5 % derate | at least 0 ns | 0.52 ns | fast Liberty | logic, OpenROAD flow |
| ctrl_routed: violations after detailed routing | 0 | 0 | one run | logic, OpenROAD flow |
| oip3 (stretch): OIP3 at 28 GHz | at least 0 dBm | +3.18 dBm | tt | extracted core |
| gain_43p5 (stretch): gain at 43.5 GHz | at least -6 dB | -4.99 dB | ss, 85 C | extracted core |

The drawn blocks' own rows come from `signoff/dufband_core.toml` in the same run, on each block's extracted netlist at the same four corners. Every block has zero DRC errors and an LVS match. The kit's main deck, as `signoff` runs it, judges latch-up rule LU.b for a whole N+Activ shape by its nearest part, so `make tie-check` (`layout/check_ties.py`) checks each part: in every block, every part of the N+Activ in PWell lies within 20 um of a pSD-PWell tie. Rule LU.a, for P+Activ in NWell, is checked part by part in the kit's second deck, which `signoff` also runs. The RF bank's rows are the architecture's figures; the IF bank's rows hold the drawn IF array at the tuning range and loss with which the whole macro meets if_bw, because the architecture asks the IF array only to centre the IF on 8 GHz.

| Block row | Limit | Result (worst corner) | Where |
|---|---|---|---|
| gm_core_stability: least Rollett K of the Gm stage into its resonator, with the core's routes | at least 1 | 5.35 | ss_cold |
| rf_bank_ratio_pri: RF primary bank, code 15 over code 0 at 30 GHz | at least 1.7 | 1.715 | ff |
| rf_bank_ratio_sec: RF secondary bank, code 15 over code 0 at 30 GHz | at least 1.7 | 1.726 | ff |
| rf_bank_q: least Q of both RF banks at code 15, 41 GHz | at least 10 | 10.16 | ss |
| if_bank_ratio_pri: IF primary bank, code 15 over code 0 at 8 GHz | at least 4 | 4.50 | ff |
| if_bank_ratio_sec: IF secondary bank, code 15 over code 0 at 8 GHz | at least 1.4 | 1.617 | ff |
| if_bank_q: least Q of the IF banks with the secondary's damping, 8 GHz | at least 6 | 6.15 | ss |
| quad_vcb_min: least collector-to-base voltage of the quad under the LO | at least -0.3 V | -0.158 V | ss_cold |
| bias_wake_time: bias currents within 2 % after bias_en rises | at most 150 ns | 38.2 ns | ss |

The run was on commit 1b6d22b, on 2026-12-24, on this 8-core machine with nothing else running, and took 25 min 50 s and 8,057 CPU-seconds; `make sim` took 92.2 CPU-seconds just before it and 106.1 just after. Its verdict was `SIGNOFF OPEN` on `signoff/dufband.toml` and `SIGNOFF PASS` on `signoff/dufband_core.toml`: every row is met but nf_28 at ss, all five planted faults were caught, and all that failed stands in `signoff/pending`. The commits after it change only documents: the README, the datasheet's table, the cost record, a design-failure note and the pending list's text. The section [Verification cost](#verification-cost) gives what the run cost.

Row nf_28 is missed at ss: the switching quad's on devices pass their shot noise to the IF around the RF secondary, which joins the two pairs' emitters at 8 GHz. `doc/failures/quad_noise_at_if.rst` gives the cause and three attempts, which reached 16.3 dB at best, and the row stands in `signoff/pending`.

The quad's tail carries 4.34 mA at tt with the LO off and 4.27 mA with it on (28 GHz), and at worst 4.16 mA at ss_cold (41 GHz, 4.2 % under its typical value) and 4.61 mA at ff (6.2 % over), within the 10 % that the design review asks. A cascode in the bias block now holds the tail loop's PMOS diode at its copy's drain voltage, which at ss_cold sat at the copy's knee and left the tail 12.7 % low; a switch in the loop follower's drain pays for the cascode's gate leakage in power-down, and power-down fell from 1.74 to 1.20 uA (`doc/failures/tail_follows_lo.rst`). The loop keeps 68.6 to 76.3 degrees of phase margin, broken at `tail_sense`, where both of its feedback paths open (`benches/tail_loop.sp`). The gain bench also prints, at tt and 28 GHz, the LO at `if_out` at -91.1 dBm for the matched circuit, the 2LO at -51.4 dBm and the quad's least collector-to-base voltage at -0.16 V (-0.17 V at ss_cold).

Stretch row oip3 is met at +3.18 dBm, its upper side, with +3.56 dBm from the lower. The bench reads its 10 ns window 25 ns after the LO starts, with the trapezoidal rule at 2 pi f h = 0.13, within 0.01 dB of a run at half the step on both sides and within 0.05 dB of one read after 35 ns (`doc/records/step_study.txt`); read after 3 ns, the earlier setting put the lower side 10 dB high.

Row gm_stability's bench places the core's own routes between the Gm stage, xfmr_gm and the RF primary (`dufband_gm_routes` in `spice/dufband_core.spice`). With them, K is at least 2.33 at the locked corners and 2.06 at the crossings of `make crossings`, because two cross-coupled 4.2 fF capacitors cancel the current that the pair's Cbc feeds into its inductive base (`doc/failures/gm_routes_stability.rst`). The capacitors add to the RF primary's capacitance, so the high range's top edge lost about 1 dB at ss: gain_43p5 is -4.99 dB, against -4.01 dB in the run of commit 98402d6.

![Conversion gain across both ranges at tt](doc/gain_tt.png)

The plot comes from `make gain-sweep` (extracted core, tt), recorded in `doc/records/gain_sweep_tt.txt`. The trim reaches both ends of both ranges at tt: code 14 serves 24.25 GHz and code 3 serves 29.5 GHz, and the high range runs on code 0, whose upper peak sits at 42 GHz. The datasheet's curves are in `doc/plots/`.

These records come from make targets outside CI, each on the extracted core or on the model built from it. The first table's records were made on this design, with the Gm stage's neutralising capacitors C5 and C6, and each names the commit it ran on. The tail loop's cross-check was made before those capacitors, on a deck that holds no Gm stage, so its circuit is this design's:

| Record | What it shows | Source |
|---|---|---|
| `doc/records/tail_step.txt` | the quad tail's step when the LO starts, at ff and ss_cold and 28 GHz, in 1 ns windows of a 24 ns gain run: +15.0 % and +18.1 % in the first nanosecond, an undershoot of 1.11 % and 0.72 %, within 0.1 % of its final value from 7 and 9 ns, and the gain in the CI window within 0.019 dB of the settled gain | `make tail-step` |
| `doc/records/tail_loop_crosscheck.txt` | the tail loop broken at `tail_sense`, as row tail_loop_margin is, and at `vg_loop`: the margins agree within 0.6 degrees at tt, ss_cold and ff; at ss the break at `vg_loop` gives no margin, because a positive path through `vg_tail` and the quad's base current stays closed there | `make tail-loop-crosscheck` |
| `doc/records/mismatch_tt_26.txt` | 24 samples at tt and 26 GHz: the tail's sigma is 1.8 % with the LO off and on, and the least gain -1.21 dB | `make mismatch` |
| `doc/records/crossings.txt` | pd, wake, s11, rollett and gain at 24.25, 26, 41 and 43.5 GHz at the four crossings beyond the locked corners (ff at 85 C and 1.08 V, slow transistors with fast passives, the reverse, and ff at -40 C and 1.32 V with slow passives): all 36 figures met, the least Rollett K 2.06 | `make crossings` |
| `doc/records/code_search.txt` | the trim's RF code search against a sweep of all sixteen codes at 24.25, 29.5, 37 and 43.5 GHz at every corner: the same code at all 16 points; at ss and 29.5 GHz both take code 0 | `make code-search` |
| `doc/records/oip3_levels.txt` | both sides of the intercept at -36, -30 and -24 dBm a tone: +3.56 and +3.18 dBm at -30 dBm, rising to +4.13 and +3.78 dBm at -24 dBm as the products' slope falls from 3.0 to 2.8 dB per dB; the floor with the tones off sits at least 78 dB under the products | `make oip3-levels` |

The records below were made on earlier designs and were not run again, so their figures describe those designs. All but the last two predate the tail loop's 100 uA follower, the bias block's wider switches, the trim's search and the gain bench's step and window, and all of them predate the tail loop's cascode and the Gm stage's neutralising capacitors. The intercept's section of the step study was run again after the cascode, before the capacitors.

| Record | What it shows | Source |
|---|---|---|
| `doc/records/gain_sweep_tt.txt` | the plot above | `make gain-sweep` |
| `doc/records/ifbw_lo_stepped.txt` | the IF bandwidth at tt from LO-stepped transients, 0.994 GHz, against 0.975 GHz from the IF injection of bench ifbw | `make ifbw-lo` |
| `doc/records/image_tt.txt` | the image rejection at tt, with the RF tone moved 16 GHz down after the trim: 26.9 dB at 26 GHz and 8.1 dB at 41 GHz, where code 0's lower peak at 32.5 GHz lies 7.5 GHz above the image; the LO at `if_out` at -88.5 and -97.5 dBm for the matched circuit (device mismatch raises it), the 2LO at -50.6 and -54.6 dBm | `make image` |
| `doc/records/datasheet_tt.txt` | the datasheet's runs at tt: the IF 1 dB bandwidth 0.975 GHz, the worst S11 -17.4 dB (low range) and -21.7 dB (high range), and the wake-up within 2 % after 29.9 ns | `make datasheet-runs` |
| `doc/records/model_sweep_tt.txt` | the model's gain and NF for every code across both ranges at tt, and the model against `doc/records/gain_sweep_tt.txt`: 0.03 to 0.45 dB low across the low range, 0.6 to 1.6 dB low across the high range | `make model-sweep` |
| `doc/records/step_study.txt` | the transient benches' step, method and length against settled runs at half the step: the gain bench's trapezoidal step at 2 pi f h = 0.13 after 3 ns holds at ss (28 and 43.5 GHz) and ss_cold (26 and 28 GHz), but for 0.051 dB at 43.5 GHz against the trapezoidal reference; gear at that step read the gain 0.25 dB low there. Its intercept section sets the oip3 bench's setting | `make step-study` |
| `doc/records/values_before_after.txt` | every figure of both configurations' values.csv from two earlier whole runs, side by side | `make values-record` |

![Floorplan of the drawn core around the coil terminals](doc/layout/floorplan.png)

The floorplan places the five blocks around the coil terminals; the route estimates in `spice/dufband_core.spice` follow it. Each block's picture is in `doc/layout/`, drawn by `doc/layout/plot_layout.py` from `make layout`.

## Verification cost

One whole `.ci/run` in a clean clone of commit 1b6d22b, with an empty HOME and `CI=true`, on this 8-core machine on 2026-12-24 with nothing else running, took 25 min 50 s of wall time and 8,057 CPU-seconds (user plus system, from `/usr/bin/time -v`). `make sim` on the same machine took 92.2 CPU-seconds just before it and 106.1 just after. On 2026-12-22 the whole run of commit 6d9f2fb took 52 min 25 s and 16,605 CPU-seconds on a machine where `make sim` took 170.7 and 201.4 CPU-seconds, and on 2026-12-21 the run of commit 98402d6 took 28 min 21 s and 9,356 CPU-seconds where `make sim` took 73. A CPU-second differs between machines and with load, so compare each run with its `make sim` figure: scaled by `make sim` to the machine of 2026-12-21, this run is 5,500 to 6,400 CPU-seconds and the run of 6d9f2fb 6,000 to 7,100. Under other simulations a gain run here took about twice its idle CPU time. The verification budget is 10,000 CPU-seconds and 25 minutes on 8 cores, so that a 2-core machine finishes within 100 minutes. This run's CPU time is within that budget on this machine, and on two cores of its speed it would need at least 67 minutes. Its wall time on 8 cores exceeds 25 minutes by 50 s, and no run under `taskset -c 0,1` has been made here, so the budget stands in `signoff/pending`.

`doc/records/verification_cost.txt` gives each bench's runs and CPU time in that run, from `benches/cost_sample.py`, which reads every ngspice process's CPU time once a second, and `benches/cost_record.py`:

| Bench | Runs | Slowest run (CPU-s) | At | Total (CPU-s) | Share |
|---|---|---|---|---|---|
| gain | 29 | 140 | ff, 41 GHz | 2,988 | 37.1 % |
| model | 4 | 493 | ss | 1,703 | 21.1 % |
| model, under the planted fault ifbuf_stopper_swapped | 4 | 486 | ss | 1,536 | 19.1 % |
| oip3 | 1 | 478 | tt, 28 GHz | 478 | 5.9 % |
| quad_vcb (drawn core) | 4 | 73 | ff | 269 | 3.3 % |
| s11 | 8 | 32 | ff, low range | 212 | 2.6 % |
| wake | 4 | 53 | ff | 186 | 2.3 % |
| pd, and pd under the planted fault ifbuf_enable_polarity | 2 | 64 | ff, 85 C | 110 | 1.4 % |
| ifbw | 4 | 25 | ss | 89 | 1.1 % |
| bias_wake (drawn core) | 4 | 19 | ff | 74 | 0.9 % |
| tail_loop | 4 | 3 | ss | 10 | 0.1 % |
| rollett, gm_rollett, rfarray_bank (ifarray_bank's runs ended between two samples) | 12 | 1 | | 10 | 0.1 % |
| builds, DRC, LVS, extraction, logic, the model's Verilator builds and tests | | | | 394 | 4.9 % |

Since the review's run of commit c8a34ae (9,671 CPU-seconds and 27.5 minutes on an idle machine, 75.4 minutes under `taskset -c 0,1`), the intercept reads 22 ns more of transient (its run took 222 CPU-seconds with the old setting and 483 with the new one in the same batch of the study), the loop's cascode and the follower's switch add 34 extracted MOS to the bias block, which made a gain run at tt and 28 GHz about 7 % slower (124 against 134 CPU-seconds, side by side on a loaded machine), and the tail loop's bench adds 12 CPU-seconds. The two machines' CPU-seconds are not comparable without a `make sim` figure from the review's machine beside them.

The landing before this one brought a gain run at tt and 28 GHz from 420 to about 200 CPU-seconds, on a shared machine, with these changes:

| Change | What it saves | Where it is checked |
|---|---|---|
| The gain bench integrates with the trapezoidal rule at 2 pi f h = 0.13 of its RF, and ends its 2 ns DFT window 3 ns after the LO starts (7 ns at a fixed 0.5 ps before) | 6,800 time points at 28 GHz instead of 14,000 | `doc/records/step_study.txt` (`make step-study`) |
| The tail loop's follower runs at 100 uA, so the loop settles after the LO starts (it rang for about 17 ns) | makes the 5 ns run hold against a settled one | `doc/failures/tail_loop_ringing.rst`, the step study |
| The trim searches each code on the slope between two neighbours, 8 operating points where a sweep took 16 | 242 to 203 CPU-seconds for that run | the same codes as the sweep at tt and 28 GHz; the rows |
| The bias block's reference switches and Mquad_on are drawn in fewer, wider fingers (138 to 117 MOS) | 284 to 242 CPU-seconds for that run, on a shared machine | DRC, LVS and the block rows; `doc/failures/finger_width_current.rst` |
| The model bench runs only what the model reads: half of the frozen phases (the other half mirror them), the IF chain's phases on the quad and IF chain alone, the 41 GHz noise run on the front end alone | 802 to 600 CPU-seconds of block runs at tt | `benches/model/README.md`; nf_28 and model_agree |
| Every deck sets its method in its netlist, and the wake bench steps at 0.2 ns | half the wake run | the step study |

No row, corner, mismatch sample or planted fault was dropped, and no limit was touched. `doc/records/values_before_after.txt` (`make values-record`) sets every figure of both configurations' values.csv from that landing's two runs (commits ff59109 and 0a36670) side by side. It marks 30 figures. The 8 samples of gain_26_mismatch moved by up to 0.66 dB each, because the redrawn bias block changed the extracted device list onto which the fixed seeds draw their mismatch, so they are new draws; the worst moved from -0.85 to -0.87 dB. oip3 moved by +5.2 dBm (above), and power_down by -2.0 %, from the redrawn switches. The other 20 are figures that the landed commit's run never gave, because they timed out (gain_41_mismatch, wake, nf_28 and model_agree). Every other figure moved within its tolerance.

Each bench's `minutes` is at least three times its slowest run's CPU time in the run above: gain 20 (173 s), model 60 (605 s), oip3 55 (485 s), wake 15 (57 s), and pd, s11, ifbw, rollett and tail_loop 10. No bench was timed on two cores.

## The model and the logic

`model/dufband_mixer.sv` is a real-number model of the macro for chip simulation in Verilator, with the control logic in front of it; `model/README.md` is its guide. Each block is the formula it stands for, with its parameters from block runs: the coil ports' admittances for each code bit, the Gm stage's output current, the quad's conversion from 16 frozen LO phases scaled by one transient of the quad block, the buffer's gain, the noise of each block from `.noise` runs, and the bias block's wake time. The bench `model` runs those block runs at each corner, builds the model, and compares it with the whole mixer's transient at 28 GHz.

The control logic `rtl/dufband_ctrl.sv` has a self-checking Verilator bench around the model (`tests/ctrl/ctrl_tb.sv`), a reset test in Icarus on the RTL and the gate netlist (`tests/ctrl/ctrl_reset.v`), and a run through the kit's stock OpenROAD flow at its slow and fast Liberty corners with a 5 % derate (`flow/`); `rtl/README.md` describes them.

Four faults are planted in CI as patches to a copy: the IF buffer's power-down switch on the wrong enable (caught by power_down), the IF buffer's gate stopper with its width and length swapped (caught by model_agree: the model's gain falls with the buffer's, but 2.0 to 2.4 dB further than the transistors'), the Gm stage's band_low crossbar stopping short in the layout (caught by LVS in `signoff/dufband_core.toml`), and the top RF code bit left ungated by `en` (caught by ctrl_bench and ctrl_reset).

## Tools you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at every corner and judges each figure against the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending list. |
| ngspice 45 | Every bench, with the kit's compiled models |
| xschem | Netlists of the leaf cells |
| yosys | Synthesis of the control logic into sg13g2 cells |
| Magic | The core's layouts, one Tcl script a block, and their extraction (through `signoff`) |
| KLayout (its Python module) | The kit's PCells for the layouts, the kit's DRC deck (through `signoff`), the tie check and the layout pictures |
| netgen | LVS of each drawn block (through `signoff`) |
| Verilator 5 | The real-number model and the logic's bench |
| Icarus Verilog | The logic's reset test |
| OpenROAD with the flow in `$FLOW_HOME` | The logic's place and route, timing and routing check |
| Python 3.11 with numpy, scikit-rf, pytest, matplotlib and klayout | The measurement package `meas/`, its tests, the plots and the tie check (`requirements.txt`) |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## Using the macro

The macro is `dufband_mixer` in `spice/dufband_mixer.spice`. It includes `dufband_core` (the drawn part) and the three coil models from `spice/coils.spice`.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V +-10 %, -40 to 85 C |
| rf_p, rf_n | input | RF, 100 ohm differential, AC-coupled on chip |
| lo_p, lo_n | input | LO sine, RF - 8 GHz, 0 dBm available differential power, terminated in 50 ohm a side and AC-coupled on chip |
| if_out | output | 8 GHz IF into 50 ohm, AC-coupled on chip |
| iref | input | 100 uA from a current source, sunk through an NMOS diode at 0.40 to 0.53 V; give the source at least 0.7 V of compliance |
| en | input | high: on; low: every bias off, every switch off, iref path open |
| range | input | low: 24.25 to 29.5 GHz; high: 37 to 43.5 GHz |
| rf_code[3:0] | input | RF array code; a larger code lowers both peaks |
| if_code[3:0] | input | IF array code, same sense |

Digital pins take 1.2 V CMOS levels. Pick the RF code with the largest current into the quad at your frequency and the IF code that centres the IF response on 8 GHz; `benches/trim.spice` shows how.

## Instantiating the macro

To put the macro in your own ngspice deck, include these netlists in this order, which is the order of the benches: the kit's models, the cells, then the subcircuits that wire them.

| Order | File | Contents | Made by |
|---|---|---|---|
| 1 | `cornerMOSlv.lib` (section `mos_tt`), `cornerHBT.lib` (`hbt_typ`), `cornerRES.lib` (`res_typ`) and `cornerCAP.lib` (`cap_typ`) in `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/` | The kit's device models: MOS, HBT, resistors, and the MIM and wire capacitors | the kit |
| 2 | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` | The kit's standard cells, which the logic's gate netlist uses | the kit |
| 3 | `build/xschem/dufband_gm.spice`, `_rfarray`, `_quad`, `_ifarray` and `_bias`, or their extracted views `build/extracted/dufband_gm.spice` and so on | The five drawn leaf cells | `make netlists`; for the extracted views `make layout`, then `signoff extract signoff/dufband_core.toml` |
| 4 | `build/xschem/dufband_ifbuf.spice` | The IF buffer, which has no layout | `make netlists` |
| 5 | `build/ctrl/dufband_ctrl.spice` | The control logic's gate netlist | `make ctrl` |
| 6 | `spice/coils.spice` | The three coil models and their parameters | |
| 7 | `spice/dufband_core.spice` | The core: the leaf cells and the logic, wired with the route estimates | |
| 8 | `spice/dufband_mixer.spice` | The macro, `dufband_mixer`: the core and the three coils | |

An extracted view has its schematic's subcircuit name and port order, so you swap it in by its include line alone. For another corner, take the same libraries' other sections, such as `mos_ss`, `hbt_wcs`, `res_wcs` and `cap_wcs`.

This deck biases the macro for 28 GHz in the low range, with the codes that the trim picks at tt (rf_code 5, if_code 9), and prints the supply power and the voltage at `iref`. Its paths suit a deck two folders under the repository's root, such as `build/instance/instance.sp`:

```
* dufband_mixer in a receiver deck, operating point

* kit device models at the typical corner
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* kit standard cells, for the logic
.include sg13g2_stdcell.spice

* leaf cells: the drawn five from their schematics, and the IF buffer
.include ../../build/xschem/dufband_gm.spice
.include ../../build/xschem/dufband_rfarray.spice
.include ../../build/xschem/dufband_quad.spice
.include ../../build/xschem/dufband_ifarray.spice
.include ../../build/xschem/dufband_bias.spice
.include ../../build/xschem/dufband_ifbuf.spice

* control logic, as gates
.include ../../build/ctrl/dufband_ctrl.spice

* coils, core and macro
.include ../../spice/coils.spice
.include ../../spice/dufband_core.spice
.include ../../spice/dufband_mixer.spice

* supply, 100 uA reference and pins: enabled, low range, rf_code 5, if_code 9
vdd vdd 0 1.2
iref vdd iref 100u
ven en 0 1.2
vrange range 0 0
vrf0 rf_code0 0 1.2
vrf1 rf_code1 0 0
vrf2 rf_code2 0 1.2
vrf3 rf_code3 0 0
vif0 if_code0 0 1.2
vif1 if_code1 0 0
vif2 if_code2 0 0
vif3 if_code3 0 1.2

* terminate RF in 100 ohm differential, LO in 50 ohm a side, IF in 50 ohm
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
rload if_out 0 50

xmixer vdd 0 rf_p rf_n lo_p lo_n if_out iref en range
+ rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3 dufband_mixer

.control
op
print -i(vdd)*1.2*1e3 v(iref)
.endc
.end
```

Run it in its folder, beside a copy of the kit's `.spiceinit`, which loads the kit's compiled MOS models and lets the deck name the kit's files without their folders:

```
make netlists ctrl
mkdir -p build/instance
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/instance/
cd build/instance && PDK=ihp-sg13g2 ngspice -b instance.sp
```

On commit ff59109, 2026-12-21, in ngspice 45, it printed a supply power of 19.53 mW with the LO off and 0.444 V at `iref`, and 19.52 mW with the extracted views of the five drawn cells:

```
-i(vdd)*1.2*1e3 = 1.953479e+01
v(iref) = 4.439761e-01
```

If the operating point does not converge at a corner, start the bias block's reference node near its gate voltage, as the benches do: `.nodeset v(xmixer.xcore.xbias.reference)=0.5`. Without it the benches' operating point at ff and 85 C failed for one RF code.

## Building and testing

Your first two commands are `make sim` and `make test`, with the tools of [Tools you need](#tools-you-need) and `PDK_ROOT` set. `make sim` installs the Python packages of `requirements.txt` with pip, netlists the leaf cells, synthesises the logic and draws the core's blocks. It then runs the gain bench once, at tt and 28 GHz with no mismatch samples, as one ngspice process, into `build/sim/`. Last, `benches/sim_summary.py` reads the run's `spec/values.csv`, deck and logs and prints a summary; it stops with a message when a file or a figure is missing. On 2026-12-24, with the netlists, logic and layouts of commit 1b6d22b's circuits already built, `make sim` took 1 min 32 s of wall time and 92 s of CPU time on this 8-core machine with nothing else running, just before the CI run above; on 2026-12-21 the machine of that day's run had taken 73 s for it. It printed:

```
sim_summary: reading build/sim
Conversion at 28 GHz, tt, 1.2 V, 27 C
  conversion gain            +0.72 dB
  supply power, LO excluded  19.48 mW
  trim codes                 rf_code 5, if_code 9
  quad tail current          4.34 mA with the LO off, 4.27 mA with it on
Netlists
  extracted layout (Magic):  dufband_bias, dufband_gm, dufband_rfarray, dufband_quad, dufband_ifarray
  schematic:                 dufband_ctrl, dufband_ifbuf
Run folder build/sim/spec/gain/tt_rf_ghz_28.0
```

Above the summary, `signoff` prints every row of `signoff/dufband.toml` that the gain bench serves, each at the one point that ran, so rows gain_26 and gain_41 show the gain at 28 GHz there. Only `make test` judges each row at its own frequency and corners. `make test` runs the whole sign-off, which took about 26 minutes on 8 cores in the CI run above; it uses the Python packages that `make sim` installed.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells into `build/xschem/`, synthesises the logic into `build/ctrl/`, draws the core's blocks into `build/layout/` and builds the model with its typical parameters into `build/model/` |
| `make layout` | Draws the five core blocks from their Magic scripts into `build/layout/` |
| `make sim` | Installs the Python packages, runs the typical conversion at 28 GHz alone into `build/sim/` and prints its summary |
| `make test` | The test command: the measurement tests, the logic's transistor check, the tie check, `signoff run` on every configuration in `signoff/`, and `signoff/pending` |
| `make tie-check` | Draws the core's blocks and checks, part by part, that their N+Activ in PWell lies within 20 um of a substrate tie (LU.b); it prints each part beyond reach and fails on any |
| `make ifbw-lo` | Repeats the IF bandwidth with LO-stepped transients at tt and records it in `doc/records/ifbw_lo_stepped.txt` |
| `make gain-sweep` | Sweeps the conversion gain across both ranges at tt, records it in `doc/records/gain_sweep_tt.txt` and plots `doc/gain_tt.png` |
| `make mismatch` | Runs 24 mismatch samples of the gain bench at tt and 26 GHz and records each sample's tail current and gain in `doc/records/mismatch_tt_26.txt` |
| `make crossings` | Runs pd, wake, s11, rollett and gain (24.25, 26, 41 and 43.5 GHz) at the crossings of the specification's ranges from `benches/crossings.toml`, and records them in `doc/records/crossings.txt` |
| `make netlist-compare` | Netlists the six leaf schematics as they stand and as they stood at `NETLIST_BASE` (by default 010f7a6, the last revision before they were drawn with wires), and compares their pin lists and sorted device lines |
| `make datasheet-runs` | Runs the benches ifbw, s11 (both ranges) and wake at tt into `build/datasheet/` and records their figures in `doc/records/datasheet_tt.txt` |
| `make datasheet-plots` | Plots the datasheet's figures into `doc/plots/` from `build/datasheet/` and from the model's sweep `build/model_sweep/sweep.csv` |
| `make model-sweep` | Runs the model's block runs at tt, rewrites `model/dufband_parameters_tt.svh`, sweeps the model over every code in both ranges into `build/model_sweep/sweep.csv` and records it in `doc/records/model_sweep_tt.txt` |
| `make image` | Converts the RF tone and its image 16 GHz below at 26 and 41 GHz at tt from `benches/image.toml`, and records the rejection and the LO leakage in `doc/records/image_tt.txt` |
| `make tail-step` | Runs the gain bench until 24 ns at ff and ss_cold and 28 GHz, and records the tail's LO-on step in 1 ns windows in `doc/records/tail_step.txt` |
| `make tail-loop-crosscheck` | Breaks the tail loop at `tail_sense` and at `vg_loop` at every corner and records both margins in `doc/records/tail_loop_crosscheck.txt`; it fails while a break gives no margin, as `vg_loop` does at ss |
| `make code-search` | Runs the trim's RF code search and a sweep of all sixteen codes at the range edges at every corner, and records them in `doc/records/code_search.txt` |
| `make oip3-levels` | Runs the intercept at tt and 28 GHz at three tone levels and with the tones off, and records both sides, the slopes and the floor in `doc/records/oip3_levels.txt` |
| `make step-study` | Runs the transient benches' step, method and length variants against settled references at ss, ss_cold and tt from `benches/step_study.toml`, and records them in `doc/records/step_study.txt` (about 45 minutes on 8 cores) |
| `make values-record` | Sets the figures of two whole runs, copied into `doc/records/values/`, side by side in `doc/records/values_before_after.txt` |
| `make ctrl-tb` | Runs the logic's Verilator bench around the model and prints `failures = N` |
| `make ctrl-reset` | Runs the logic's reset test with unknown inputs on the RTL and the gate netlist, and prints `unknown_outputs = N` |
| `make ctrl-flow` | Takes the logic through the OpenROAD flow into `build/flow`, and prints its slack at the slow and fast corners and its routing violations |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells and symbols: dufband_gm, dufband_rfarray, dufband_quad, dufband_ifarray, dufband_ifbuf, dufband_bias |
| `spice/` | `coils.spice`, `dufband_core.spice`, `dufband_mixer.spice` |
| `rtl/` | The control logic, its synthesis script and the guide to its tests |
| `model/` | The real-number model, its bench, its typical parameters (generated by `make model-sweep`) and its guide |
| `flow/` | The logic's OpenROAD configuration, constraints and run script |
| `benches/` | One ngspice deck a bench, the shared fixture and trim, and the post scripts; `core/` holds the drawn blocks' own benches, `model/` the model bench and its block runs, `blocks/` a block bench that runs outside CI |
| `layout/` | One Magic Tcl script a drawn block, `kit_pcell.py`, which writes one kit PCell to GDS for them, and `check_ties.py`, the latch-up tie check |
| `meas/` | The measurement package (tone DFT, gain, bandwidth, intercept, stability, settling, noise, the model's parameters, the datasheet's points) |
| `tests/` | Tests of `meas/`, the logic's transistor check, bench and reset test in `ctrl/`, test inputs in `cases/`, planted faults in `faults/` |
| `signoff/` | The two configurations (`dufband.toml` for the whole macro, `dufband_core.toml` for the drawn blocks), the copies of the locked limits, and `pending` |
| `doc/` | The datasheet (`datasheet.rst`, with its table generated by `datasheet_table.py`), the design review table, design-failure notes in `failures/`, recorded runs in `records/`, the layout pictures and their script in `layout/`, and the datasheet's plots and their script in `plots/` |
