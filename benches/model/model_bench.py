"""Model bench: block runs, the Verilator model, and the transistors at 28 GHz.

A signoff command bench. At the corner that signoff sets, it runs each
block in place through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes the
model's parameters, builds the Verilator model with them, runs the whole
mixer's gain transient at 28 GHz after its trim, and prints the model's
SSB noise figure and the magnitude of its gain error against the
transistors at the codes that the trim chose. It shares nothing with the
other benches and keeps nothing after the run but its folder.

    python3 benches/model/model_bench.py            # inside signoff
    python3 benches/model/model_bench.py --params-only --out DIR
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "model"))

from meas.checks import MeasurementError  # noqa: E402
from meas.model import (  # noqa: E402
    CHECK_CODE,
    CODES,
    admittance,
    bit_steps,
    commutation,
    conductance_capacitance,
    endpoints,
    first_half_phases,
    mirror_phases,
    transient_conversion,
)
from meas.ngspice import read_wrdata  # noqa: E402
from noise_runs import noise_parameters  # noqa: E402

GHZ = 1e9
RF_GHZ = 28.0
IF_GHZ = 8.0
LO_VPK = 0.447
PHASES = 16
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# range edges where each port is measured, low range then high
RF_POINTS_GHZ = ((24.25, 29.5), (37.0, 43.5))

# RF of the quad's transient in each range, on the DFT's 0.5 GHz grid
QUAD_RF_GHZ = (27.0, 40.0)
GRID_HZ = 0.5e9
PERIODS = 2
QUAD_DRIVE_A = 1e-3

# step of the quad's transient: 2 pi f h at most this at its RF
# Gear integration lowers a tank by about (2 pi f h)^2 / 3.
STEP_PHASE = 0.13
QUAD_STOP_NS = 7

# ngspice runs at once, the transistors' transient among them
MOST_RUNS = 4
IF_POINTS_GHZ = (7.0, 9.0)

# coil values that the model takes from spice/coils.spice
COIL_NAMES = ("rf_lpri", "rf_ratio", "rf_k", "rf_q", "rf_fq", "if_l", "if_k", "if_q", "if_fq",
              "if_cwind")


def say(text):
    """Report progress."""
    print(f"model: {text}", flush=True)


def run_ngspice(folder, name, deck_text):
    """Write a deck into its own folder and run ngspice on one thread, or stop."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env, check=False).returncode
    text = (folder / f"{name}.log").read_text()
    # Stop on any ngspice error
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "temperature limiting" not in line]
    if status != 0 or errors:
        sys.exit(f"model: ngspice {name} failed in {folder} (exit {status}): "
                 + (errors[0] if errors else "see its log"))
    return text


def fill(template, fields):
    """Fill the @NAME@ fields of a deck template, refusing any left unfilled."""
    text = (ROOT / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        sys.exit(f"model: {template} has unfilled fields {sorted(set(left))}")
    return text


def corner_deck(deck, common, lines=""):
    """Return one of the project's plain decks with the corner's header and netlist.

    signoff adds these to a plain deck itself; here they follow the title, with
    any extra lines, and the deck's own includes point at the project's root.
    """
    text = (ROOT / deck).read_text()
    text = text.replace(".include spice/", f".include {ROOT}/spice/")
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    title, body = text.split("\n", 1)
    return f"{title}\n.include {common['HEADER']}\n.include {common['NETLIST']}\n{lines}{body}"


def port_points(frequency, by_code, targets_hz, label):
    """Return a port's conductance and capacitance, base and bit steps, at two frequencies."""
    base, steps, error = bit_steps(by_code)
    say(f"{label} code 15 against its bits: {error * 100:.2f} %")
    table = np.column_stack([base] + steps)
    g_points, c_points = [], []
    points = zip(endpoints(frequency, frequency, *targets_hz),
                 endpoints(frequency, table, *targets_hz))
    for point_hz, values in points:
        g, c = conductance_capacitance(values, point_hz)
        g_points.append(list(g))
        c_points.append(list(c))
    return g_points, c_points


def printed_value(text, name):
    """Return the number that a log printed as 'name = number', or stop."""
    match = re.search(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        sys.exit(f"model: no '{name} = ...' line in a block run's log")
    return float(match.group(1))


def coil_values():
    """Read the coil values of spice/coils.spice."""
    text = (ROOT / "spice/coils.spice").read_text()
    values = {}
    for name, value in re.findall(r"\b(\w+)=([0-9.eE+-]+[a-zA-Z]*)", text):
        values[name] = value
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    result = {}
    for name in COIL_NAMES:
        if name not in values:
            sys.exit(f"model: spice/coils.spice sets no {name}")
        text_value = values[name]
        suffix = text_value[-1].lower()
        result[name] = float(text_value[:-1]) * scale[suffix] if suffix in scale else float(text_value)
    return result


def quad_step(f_hz):
    """Return the quad transient's step in ps, the longest that keeps 2 pi f h within bound."""
    return math.floor(STEP_PHASE / (2 * math.pi * f_hz) * 1e14) / 100


def port_runs(folder, common, hi):
    """Run the port admittances and the frozen LO phases of one range."""
    f_a, f_b = RF_POINTS_GHZ[hi]
    centre = (f_a + f_b) / 2
    fields = dict(common, RF_GHZ=centre, RANGE_HI=hi, RF_POINTS=3, RF_START=f_a * GHZ,
                  RF_STOP=f_b * GHZ, LO_VPK=LO_VPK, LO_HZ=(centre - IF_GHZ) * GHZ,
                  IF_PORTS=int(hi == 0), IF_START=IF_POINTS_GHZ[0] * GHZ,
                  IF_STOP=IF_POINTS_GHZ[1] * GHZ)
    say(f"range {hi}: port admittances" + (", RF and IF" if hi == 0 else ", RF alone"))
    log = run_ngspice(folder, "ports", fill("benches/model/ports.sp", fields))
    rest = {name: printed_value(log, f"rest {name}")
            for name in ("base_p", "base_n", "vg_tail", "vg_loop")}
    base = read_wrdata(folder / "lo_base.txt")["v_base"]
    base_v = float(abs(base[0])) / 2

    count = len(first_half_phases(PHASES))
    say(f"range {hi}: quad at {count} of {PHASES} frozen LO phases, {base_v * 1e3:.1f} mV a side")
    fields = dict(common, RF_GHZ=centre, RANGE_HI=hi, RF_START=f_a * GHZ, RF_STOP=f_b * GHZ,
                  VB_P=rest["base_p"], VB_N=rest["base_n"], VG_TAIL=rest["vg_tail"],
                  VG_LOOP=rest["vg_loop"], A_BASE=base_v, PHASES=PHASES)
    run_ngspice(folder, "quad_phases", fill("benches/model/quad_phases.sp", fields))

    # The frozen phases miss the quad's switching dynamics, which cost up to
    # 3 dB with a 32 GHz LO; one transient of the quad block sets their scale.
    f_quad = QUAD_RF_GHZ[hi]
    step_ps = quad_step(f_quad * GHZ)
    say(f"range {hi}: quad converting {f_quad:g} GHz under its LO, transient, {step_ps:g} ps step")
    fields = dict(common, LO_VPK=LO_VPK, LO_HZ=(f_quad - IF_GHZ) * GHZ, RF_HZ=f_quad * GHZ,
                  STEP=f"{step_ps:g}p", STOP=f"{QUAD_STOP_NS:g}n")
    run_ngspice(folder, "quad_convert", fill("benches/model/quad_convert.sp", fields))
    return base_v


def range_parameters(folder, hi, base_v):
    """Turn one range's runs into the model's numbers."""
    f_a, f_b = (f * GHZ for f in RF_POINTS_GHZ[hi])
    result = {"quad_base_v": base_v}

    # Gm stage: short-circuit current per volt of the 2 V differential source
    gm = read_wrdata(folder / "gm_transfer.txt")
    result["gm_y_ms"] = [abs(v) / 2 * 1e3 for v in endpoints(gm["frequency"], gm["i_gm"], f_a, f_b)]

    # RF ports: base and bit steps at both edges
    for port, name in (("rf_pri", "z_pri"), ("rf_sec", "z_sec")):
        runs = {code: read_wrdata(folder / f"rf_ports_{code}.txt") for code in CODES + (CHECK_CODE,)}
        by_code = {code: admittance(run[name]) for code, run in runs.items()}
        g_points, c_points = port_points(runs[0]["frequency"], by_code, (f_a, f_b),
                                         f"range {hi}: {port}")
        result[f"{port}_g_ms"] = g_points
        result[f"{port}_c_ff"] = c_points

    # quad: conversion from the frozen phases, the second half period mirrored
    transfer = {0: [], 1: []}
    for step in first_half_phases(PHASES):
        run = read_wrdata(folder / f"phase_{step}.txt")
        for point, value in enumerate(endpoints(run["frequency"], run["i_if"] / run["v_sec"], f_a, f_b)):
            transfer[point].append(value)
    frozen = [commutation(mirror_phases(transfer[p], PHASES)) for p in (0, 1)]

    # scale the frozen phases' conversion to the transient's
    f_quad = QUAD_RF_GHZ[hi] * GHZ
    run = read_wrdata(folder / "quad_convert.txt")
    dynamic, y_lo = transient_conversion(run["time"], run["v_sec"], run["i_if"], QUAD_DRIVE_A,
                                         f_quad, IF_GHZ * GHZ, GRID_HZ, PERIODS)
    frozen_at_quad = frozen[0] + (frozen[1] - frozen[0]) * (f_quad - f_a) / (f_b - f_a)
    scale = dynamic / frozen_at_quad
    say(f"range {hi}: conversion {dynamic * 1e3:.2f} mS in the transient, "
        f"{frozen_at_quad * 1e3:.2f} mS from frozen phases")
    result["quad_gconv_ms"] = [value * scale * 1e3 for value in frozen]

    # take the quad's admittance under the LO against at rest, from the same run
    rest = read_wrdata(folder / "quad_rest.txt")
    y_rest = admittance(endpoints(rest["frequency"], rest["v_rest"], f_quad, f_quad)[0])
    g, c = conductance_capacitance(y_lo - y_rest, f_quad)
    result["quad_lo_g_ms"] = [float(g), float(g)]
    result["quad_lo_c_ff"] = [float(c), float(c)]
    return result


def if_parameters(folder):
    """Turn the IF port runs of one range into the model's numbers."""
    f_a, f_b = (f * GHZ for f in IF_POINTS_GHZ)
    result = {}
    runs = {code: read_wrdata(folder / f"if_ports_{code}.txt") for code in CODES + (CHECK_CODE,)}
    frequency = runs[0]["frequency"]
    for port, name in (("if_pri", "z_if_pri"), ("if_sec", "z_if_sec")):
        by_code = {code: admittance(run[name]) for code, run in runs.items()}
        g_points, c_points = port_points(frequency, by_code, (f_a, f_b), port)
        result[f"{port}_g_ms"] = g_points
        result[f"{port}_c_ff"] = c_points

    # buffer: output per volt across its gates, at code 8
    run = runs[8]
    gain = np.abs(run["v_out"] / run["z_if_sec"])
    result["buffer_gain"] = [float(v) for v in endpoints(frequency, gain, f_a, f_b)]
    return result


def wake_run(folder, common):
    """Run the bias block's wake-up and return its wake time in ns."""
    say("bias wake-up")
    log = run_ngspice(folder, "bias_wake", corner_deck("benches/core/bias_wake.sp", common))
    return printed_value(log, "wake_ns")


def svh_array(values):
    """Write a nested list as a SystemVerilog assignment pattern."""
    if isinstance(values, (list, tuple)):
        return "'{" + ", ".join(svh_array(v) for v in values) + "}"
    return f"{float(values):.9g}"


def write_parameters(path, corner, temp_c, parameters):
    """Write the model's parameter file for one corner."""
    lines = [
        f"// dufband model parameters, corner {corner}",
        "//",
        "// Generated by benches/model/model_bench.py from block runs on the drawn",
        "// core; do not edit. Indices: [range_hi][edge point][base, bit 0 to 3].",
        "",
        f"localparam real corner_temp_c = {temp_c:.9g};",
        f"localparam real rf_point_ghz [2][2] = {svh_array(RF_POINTS_GHZ)};",
        f"localparam real if_point_ghz [2] = {svh_array(IF_POINTS_GHZ)};",
    ]
    shapes = {
        "gm_y_ms": "[2][2]", "rf_pri_g_ms": "[2][2][5]", "rf_pri_c_ff": "[2][2][5]",
        "rf_sec_g_ms": "[2][2][5]", "rf_sec_c_ff": "[2][2][5]", "quad_gconv_ms": "[2][2]",
        "quad_lo_g_ms": "[2][2]", "quad_lo_c_ff": "[2][2]", "quad_base_v": "[2]",
        "if_pri_g_ms": "[2][5]", "if_pri_c_ff": "[2][5]", "if_sec_g_ms": "[2][5]",
        "if_sec_c_ff": "[2][5]", "buffer_gain": "[2]", "gm_noise_factor": "[2]",
    }
    for name, shape in shapes.items():
        lines.append(f"localparam real {name} {shape} = {svh_array(parameters[name])};")
    for name in ("quad_noise_a2hz", "ifres_noise_a2hz", "buffer_noise_a2hz", "wake_ns",
                 "rf_lpri_nh", "rf_ratio", "rf_k", "rf_q", "rf_fq_ghz", "if_l_nh", "if_k",
                 "if_q", "if_fq_ghz", "if_cwind_ff"):
        lines.append(f"localparam real {name} = {float(parameters[name]):.9g};")
    path.write_text("\n".join(lines) + "\n")


def range_run(folder, common, hi):
    """Run one range's blocks and return its numbers."""
    base_v = port_runs(folder, common, hi)
    return range_parameters(folder, hi, base_v)


def run_slots():
    """Return how many ngspice runs may go at once: four, and never more than the cores."""
    return max(1, min(MOST_RUNS, len(os.sched_getaffinity(0))))


def block_parameters(pool, folder, common, vdd):
    """Run every block in the pool and gather the model's parameters.

    The runs are independent, each one ngspice thread at a time in its own
    folder. The longest go first.
    """
    parameters = {}
    ranges = {hi: pool.submit(range_run, folder / f"range_{hi}", common, hi) for hi in (1, 0)}
    # The model takes the IF chain's noise from 28 GHz, and only the front
    # end's noise factor from the high range.
    low = pool.submit(noise_parameters, folder / "noise_low", common["HEADER"],
                      common["NETLIST"], vdd, RF_GHZ)
    wake = pool.submit(wake_run, folder / "wake", common)
    high = pool.submit(noise_parameters, folder / "noise_high", common["HEADER"],
                       common["NETLIST"], vdd, 41.0, if_chain=False)
    ranges = [ranges[hi].result() for hi in (0, 1)]
    wake_ns, low, high = wake.result(), low.result(), high.result()
    parameters.update(if_parameters(folder / "range_0"))
    for name in ranges[0]:
        parameters[name] = [ranges[0][name], ranges[1][name]]
    parameters["wake_ns"] = wake_ns

    # coils from their models
    coils = coil_values()
    parameters.update(rf_lpri_nh=coils["rf_lpri"] * 1e9, rf_ratio=coils["rf_ratio"],
                      rf_k=coils["rf_k"], rf_q=coils["rf_q"], rf_fq_ghz=coils["rf_fq"] / GHZ,
                      if_l_nh=coils["if_l"] * 1e9, if_k=coils["if_k"], if_q=coils["if_q"],
                      if_fq_ghz=coils["if_fq"] / GHZ, if_cwind_ff=coils["if_cwind"] * 1e15)

    # noise from .noise runs: the front end in each range, the IF chain at 28 GHz
    parameters.update(gm_noise_factor=[low["gm_noise_factor"], high["gm_noise_factor"]],
                      quad_noise_a2hz=low["quad_noise_a2hz"],
                      ifres_noise_a2hz=low["ifres_noise_a2hz"],
                      buffer_noise_a2hz=low["buffer_noise_a2hz"])
    for name in ("rppd_noise_ratio", "rhigh_noise_ratio"):
        print(f"{name} = {low[name]:.4g}", flush=True)
    say(f"Gm noise factor {low['gm_noise_factor']:.3f} and {high['gm_noise_factor']:.3f}; "
        f"quad {low['quad_noise_a2hz']:.3g}, IF resonator {low['ifres_noise_a2hz']:.3g}, "
        f"buffer {low['buffer_noise_a2hz']:.3g} A^2/Hz")
    return parameters


def build_model(folder, parameter_file):
    """Build the model and its bench with Verilator, or stop."""
    say("build the Verilator model")
    command = [
        "verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "--top-module", "model_tb", f"+incdir+{parameter_file.parent}",
        f"+define+DUFBAND_PARAMETERS=\"{parameter_file.name}\"",
        str(ROOT / "model/model_tb.sv"), str(ROOT / "model/dufband_mixer.sv"),
        str(ROOT / "rtl/dufband_ctrl.sv"), "--Mdir", str(folder / "obj"), "-o", "model_tb",
    ]
    with open(folder / "verilator.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
    if status.returncode != 0:
        sys.exit(f"model: Verilator failed, see {folder / 'verilator.log'}")
    return folder / "obj" / "model_tb"


def run_model(binary, arguments):
    """Run the model's bench and return what it printed."""
    result = subprocess.run([str(binary)] + arguments, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        sys.exit(f"model: the model's bench failed: {result.stderr.strip()}")
    return result.stdout


def transistor_gain(folder, common):
    """Run the whole mixer's gain transient at 28 GHz and return its codes and gain."""
    say(f"whole-mixer transient at {RF_GHZ:g} GHz on transistors")
    log = run_ngspice(folder, "gain",
                      corner_deck("benches/gain.sp", common, f".param rf_ghz={RF_GHZ}\n"))
    rf_code = int(printed_value(log, "rf_code"))
    if_code = int(printed_value(log, "if_code"))
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_RF_GHZ=str(RF_GHZ))
    post = subprocess.run([sys.executable, str(ROOT / "benches/gain_post.py")], env=env,
                          capture_output=True, text=True, check=False)
    (folder / "gain_post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        sys.exit(f"model: the gain post script failed: {post.stderr.strip()}")
    return rf_code, if_code, printed_value(post.stdout, "gain_db")


def main():
    """Run the model bench at signoff's corner."""
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params-only", action="store_true",
                        help="write the parameter file and stop before the transistor run")
    parser.add_argument("--out", type=Path, help="parameter file to write as well")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                 "SIGNOFF_VDD"):
        if not os.environ.get(name):
            sys.exit(f"model: {name} is not set; run the bench through signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    common = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "ROOT": ROOT}
    say(f"corner {corner}, {temp_c:g} C")

    # Run the transistors' transient beside the block runs: each is one
    # ngspice thread, and the transient is the longest single run.
    slots = run_slots()
    say(f"{slots} ngspice runs at once")
    with ThreadPoolExecutor(max_workers=slots) as pool:
        transistors = None
        if not args.params_only:
            transistors = pool.submit(transistor_gain, folder / "transistors", common)
        try:
            parameters = block_parameters(pool, folder / "blocks", common, vdd)
        except (MeasurementError, RuntimeError) as error:
            sys.exit(f"model: a block run gave an unusable result: {error}")
        parameter_file = folder / "dufband_parameters.svh"
        write_parameters(parameter_file, corner, temp_c, parameters)
        if args.out:
            write_parameters(args.out, corner, temp_c, parameters)
        say(f"parameters in {parameter_file}")

        binary = build_model(folder, parameter_file)
        if args.params_only:
            print(run_model(binary, [f"+rf_ghz={RF_GHZ}", "+trim=1"]), end="")
            return
        rf_code, if_code, gain_db = transistors.result()
    output = run_model(binary, [f"+rf_ghz={RF_GHZ}", f"+rf_code={rf_code}",
                                f"+if_code={if_code}"])
    print(output, end="", flush=True)
    model_gain = printed_value(output, "model_gain_db")
    nf = printed_value(output, "nf_ssb_db")
    if not (math.isfinite(model_gain) and math.isfinite(nf)):
        sys.exit("model: the model printed a gain or noise figure that is not finite")
    print(f"transistor_gain_db = {gain_db:.4g}")
    print(f"rf_code = {rf_code}")
    print(f"if_code = {if_code}")
    print(f"gain_error_db = {abs(model_gain - gain_db):.4g}")


if __name__ == "__main__":
    main()
