# dufband control logic

The control logic decodes the mixer's enable, band and switch codes into the levels that drive its band switch, switch banks and bias. It is combinational, and every output sits at its off level while `en` is low.

## Ports

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| `en` | input | 1 | Enables the mixer |
| `range` | input | 1 | Selects the band: 0 is low band, 1 is high band |
| `rf_code` | input | 4 | RF switch code |
| `if_code` | input | 4 | IF switch code |
| `band_low` | output | 1 | `en & !range` |
| `rf_sw` | output | 4 | `rf_code` while enabled, else 0 |
| `if_sw` | output | 4 | `if_code` while enabled, else 0 |
| `bias_en` | output | 1 | `en` |
| `bias_en_n` | output | 1 | `!en` |

## Building the netlist

From the repository root, run:

```
TMPDIR=/tmp TERM=xterm yosys -q -c rtl/synth_ctrl.tcl
```

You need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`. The script reads `rtl/dufband_ctrl.sv` with `read_slang`, maps it with abc onto the typical 1.2 V sg13g2 standard-cell library and stops with a non-zero exit on any error. It writes these files:

| File | Contents |
| --- | --- |
| `build/ctrl/dufband_ctrl.v` | Mapped Verilog netlist |
| `build/ctrl/dufband_ctrl.spice` | `.subckt dufband_ctrl` instantiating the kit's cell subcircuits |
| `build/ctrl/dufband_ctrl.json` | Mapped netlist as yosys JSON, the input of `rtl/write_ctrl_spice.py` |
| `build/ctrl/dufband_ctrl.stat` | Cell count and area |
| `build/ctrl/synth_ctrl.log` | Full yosys log |

The SPICE subcircuit's ports, in order, are:

```
en range rf_code0 rf_code1 rf_code2 rf_code3 if_code0 if_code1 if_code2 if_code3
band_low rf_sw0 rf_sw1 rf_sw2 rf_sw3 if_sw0 if_sw1 if_sw2 if_sw3 bias_en bias_en_n vdd vss
```

The netlist does not include the kit's cell library; your deck includes `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` itself.

## Output drive

The outputs drive the gates of the mixer's MOS switches, up to a few pF on each `rf_sw` bit. The script therefore places an `sg13g2_buf_4` on every output bit, after the logic, so that no output is driven by a drive-1 cell or wired to an input. `rtl/write_ctrl_spice.py` refuses to write a netlist in which an output is driven by a cell weaker than drive 2, or in which a constant appears without a tie cell.

## Checking the netlist

Run the transistor-level check from the repository root after building the netlist:

```
ngspice -b tests/ctrl/ctrl_netlist.sp
```

It loads the typical MOS models and the kit's cells, loads each output with 1 pF (3 pF on `rf_sw`), and steps through six input vectors of 20 ns. For each vector it prints whether every output settled within 10 % of the right rail, and it ends with `ctrl_netlist: N passed, M failed`. It takes about 5 s and exits with status 1 when a vector fails.

## Testing the logic

Three tests judge the logic itself. Each runs from the repository root, works in `$SIGNOFF_DIR` when `signoff` runs it and otherwise in its own folder under `build/`, and exits non-zero when it can't build or run or prints no figure.

| Command | Test | Figures | Time |
| --- | --- | --- | --- |
| `make ctrl-tb` | `tests/ctrl/ctrl_tb.sh`: a Verilator bench of the RTL inside the real-number model `model/dufband_mixer.sv` | `failures = N` | about 10 s |
| `make ctrl-reset` | `tests/ctrl/ctrl_reset.sh`: an Icarus test of unknown inputs on the RTL and on `build/ctrl/dufband_ctrl.v` | `unknown_outputs = N` | under 1 s |
| `make ctrl-flow` | `flow/run_flow.sh`: the stock OpenROAD flow, then OpenSTA at each Liberty corner | `slack_slow_ns`, `slack_fast_ns`, `route_violations` | about 1 minute |

The bench drives both levels of `en` and `range` with ten codes (all 0, all 1, walking ones and walking zeros) on `rf_code`, and their complements on `if_code`. For each vector it checks every output against the table above, checks that the model's analog part sees the same band and codes, and checks that the model gives no IF output (`if_dbm` at or below -150 dBm) while `en` is low and an IF output once `en` has been high for 300 ns. Each failed check prints a line that starts with `ctrl_tb: FAIL`. A count above zero is a figure, not an error.

The reset test starts with every input at x, then holds `en` low with the other inputs still x, and counts the output bits that are x or z. It prints the count of each view, then their sum.

## Running the flow

`flow/run_flow.sh` takes `rtl/dufband_ctrl.sv` through the flow in `$FLOW_HOME` (default `/opt/orfs/flow`) on the ihp-sg13g2 platform, with `flow/config.mk` and `flow/constraint.sdc`. It writes into `build/flow` and never into `$FLOW_HOME`; the flow's own logs, reports and results are under `build/flow/{logs,reports,results}/ihp-sg13g2/dufband_ctrl/ctrl/`.

| File | Contents |
| --- | --- |
| `flow/config.mk` | Design, die, both Liberty corners (`CORNERS = slow fast`), routing tracks and fill cells |
| `flow/constraint.sdc` | A 10 ns virtual clock, 2 ns input and output delays, 1 pF loads (3 pF on `rf_sw`) and a 5 % derate |
| `flow/slack.tcl` | The OpenSTA script that times the routed netlist with its extracted parasitics at one corner |
| `flow/make_tracks.tcl`, `flow/fastroute.tcl` | Tracks on the cells' grid and the global router's layer adjustment |

The pins are static control levels driven through 1 kohm, so no path has a real timing requirement. The 10 ns clock is a fair check that every output reaches its switch gates in a few ns at each corner. The script prints these figures:

| Figure | Meaning |
| --- | --- |
| `slack_slow_ns` | Worst setup or hold slack with only the slow Liberty (1.08 V, 125 C) loaded, derated 5 % |
| `slack_fast_ns` | The same with only the fast Liberty (1.32 V, -40 C) loaded |
| `route_violations` | Violations listed in detailed routing's report `5_route_drc.rpt`, checked against the router's log |
