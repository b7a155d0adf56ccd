"""Block noise runs for the real-number model.

Writes and runs the .noise decks that give the model its noise parameters at
one corner, from the corner's header and cell netlist:

1. the kit's rppd and rhigh against an ideal resistor, each as its output
   noise density over 4 k T Re(Z);
2. the front end at f_RF: the whole mixer with the LO at rest, driven by one
   differential source through two 50 ohm resistors, the output across the
   RF resonator's secondary, grouped into source, Gm stage and RF resonator;
3. the quad and the IF chain at 8 GHz, at N frozen LO phases, the output at
   if_out, each group referred to a differential current into the IF
   primary through that phase's transimpedance and averaged over phases.

Run from a signoff command bench, it takes the header, netlist, folder and
vdd from the SIGNOFF_ variables and prints the parameters as name = value.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from meas.checks import MeasurementError  # noqa: E402
from meas.ngspice import read_wrdata  # noqa: E402
from meas.noise import (  # noqa: E402
    INPUT_TOTAL,
    ZERO_CELSIUS,
    device_densities,
    group_densities,
    noise_factor,
    phase_average,
    read_noise_raw,
    refer_to_current,
    thermal_ratio,
)

IF_HZ = 8e9
STANDARD_KELVIN = 290.0
RESISTOR_TEST_HZ = 1e9
PHASES = 16
NGSPICE_MINUTES = 10
SPICEINIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")

# Bound the thermal noise ratio of a kit resistor
THERMAL_LOW, THERMAL_HIGH = 0.9, 1.1
IDEAL_TOLERANCE = 1e-3

# Group the devices of the RF run by instance path
RF_GROUPS = (
    ("source", ("rsource_p", "rsource_n", "rrf_p", "rrf_n")),
    ("gm", ("xdut.xcore.xgm", "xdut.xgmcoil", "xdut.xcore.xbias")),
    ("rfres", ("xdut.xrfcoil", "xdut.xcore.xrfarray")),
    ("quad", ("xdut.xcore.xquad",)),
)

# Group the devices of the IF runs by instance path
IF_GROUPS = (
    ("quad", ("xdut.xcore.xquad",)),
    ("ifres", ("xdut.xifcoil", "xdut.xcore.xifarray")),
    ("buffer", ("xdut.xcore.xifbuf",)),
)

# Find an ngspice failure in a log
# "Error" may follow other text on the same line, as in "2.8e+10Error: ...".
FAILURE = re.compile(
    r"(?<![a-z])error|fatal|abort|timestep too small|no such|not available|"
    r"cannot|can't|unknown",
    re.IGNORECASE,
)

RESISTOR_DECK = """\
* kit resistor noise check
.include {header}

* drive each resistor from a 1 A AC current, its bulk at ground
itest_rppd 0 node_rppd dc 0 ac 1
xrppd node_rppd 0 0 rppd w=0.5u l=20u b=0
itest_rhigh 0 node_rhigh dc 0 ac 1
xrhigh node_rhigh 0 0 rhigh w=0.5u l=20u b=0
itest_ideal 0 node_ideal dc 0 ac 1
rideal node_ideal 0 10k

.control
set num_threads=1
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames

* take each resistor's impedance
ac lin 1 {f_hz} {f_hz}
let z_rppd = real(v(node_rppd))
alter rideal = $&z_rppd
destroy all
ac lin 1 {f_hz} {f_hz}
wrdata resistor_impedance.txt v(node_rppd) v(node_rhigh) v(node_ideal)
destroy all

* take each resistor's noise at its own node
noise v(node_rppd) itest_rppd lin 1 {f_hz} {f_hz} 1
write resistor_rppd.raw
destroy all
noise v(node_rhigh) itest_rhigh lin 1 {f_hz} {f_hz} 1
write resistor_rhigh.raw
destroy all
noise v(node_ideal) itest_ideal lin 1 {f_hz} {f_hz} 1
write resistor_ideal.raw
.endc
.end
"""

MIXER_DECK = """\
* mixer block noise runs
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.include {root}/spice/dufband_core.spice
.include {root}/spice/dufband_mixer.spice
.param rf_ghz={rf_ghz}
.param range_hi={{rf_ghz > 33 ? 1 : 0}}
.include {root}/benches/reference.spice
.include {root}/benches/fixture.spice
.param source_r=1e12 noise_ac=0 phase_r=1e12 ztrans_ac=0
.csparam lo_peak={{lo_vpk}}

* drive RF from one differential source through 50 ohm a side
* The ideal balun keeps the fixture's two RF sources out of the .noise
* input, which takes one source. Its resistors stay open for the trim.
vnoise_in balun 0 dc 0 ac {{noise_ac}}
esource_p source_p 0 balun 0 0.5
esource_n source_n 0 balun 0 -0.5
rsource_p source_p rf_p {{source_r}}
rsource_n source_n rf_n {{source_r}}

* freeze the quad's bases at DC through 1 H, open at the IF
* The LO is AC-coupled inside the quad, so its pins cannot set the bases.
vphase_p phase_src_p 0 dc 0
vphase_n phase_src_n 0 dc 0
rphase_p phase_src_p phase_mid_p {{phase_r}}
rphase_n phase_src_n phase_mid_n {{phase_r}}
lphase_p phase_mid_p xdut.xcore.xquad.base_p 1
lphase_n phase_mid_n xdut.xcore.xquad.base_n 1

* inject a differential current into the IF primary, into its p side
iztrans xdut.if_pri_n xdut.if_pri_p dc 0 ac {{ztrans_ac}}

.include {root}/benches/trim.spice

.control
set num_threads=1
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames

* run the front end at RF with the LO at rest
alterparam lo_on=0
alterparam source_r=50
alterparam noise_ac=1
reset
alter rrf_p = 1e12
alter rrf_n = 1e12
noise v(xdut.rf_sec_p, xdut.rf_sec_n) vnoise_in lin 1 {rf_hz} {rf_hz} 1
write rf_noise.raw
destroy all

* take the quad's base voltages at rest
op
let rest_p = v(xdut.xcore.xquad.base_p)
let rest_n = v(xdut.xcore.xquad.base_n)
set base_rest_p = "$&rest_p"
set base_rest_n = "$&rest_n"
echo "base_rest_p_v = $base_rest_p"
echo "base_rest_n_v = $base_rest_n"
destroy all

* take the LO amplitude at the bases
alter vlo_p acmag = $&lo_peak
alter vlo_n acmag = $&lo_peak
alter vlo_n acphase = 180
ac lin 1 {lo_hz} {lo_hz}
let swing_p = mag(v(xdut.xcore.xquad.base_p))
let swing_n = mag(v(xdut.xcore.xquad.base_n))
set base_swing_p = "$&swing_p"
set base_swing_n = "$&swing_n"
echo "base_swing_p_v = $base_swing_p"
echo "base_swing_n_v = $base_swing_n"
destroy all

* run the IF chain at each frozen LO phase
* Phases equally spaced in time over one LO period weigh the same.
alterparam source_r=1e12
alterparam noise_ac=0
alterparam phase_r=1m
alterparam ztrans_ac=1
reset
foreach phase {phase_list}
  let cosine = cos(2*pi*$phase/{phases})
  let level_p = $base_rest_p + $base_swing_p*cosine
  let level_n = $base_rest_n - $base_swing_n*cosine
  alter vphase_p dc = $&level_p
  alter vphase_n dc = $&level_n
  noise v(if_out) iztrans lin 1 {if_hz} {if_hz} 1
  write if_noise_phase{{$phase}}.raw
  destroy all
  ac lin 1 {if_hz} {if_hz}
  wrdata if_ztrans_phase{{$phase}}.txt v(if_out)
  destroy all
  echo "phase $phase done"
end
.endc
.end
"""


def progress(text):
    """Report progress between the figures, in lines that hold no figure."""
    print(f"noise_runs: {text}", flush=True)


def header_settings(header):
    """Return (vdd, temperature in C) that the corner's header sets."""
    text = Path(header).read_text()
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\s*\.temp\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if vdd is None or temp is None:
        raise MeasurementError(f"{header}: no .param vdd or no .temp line")
    return float(vdd.group(1)), float(temp.group(1))


def run_ngspice(folder, deck_name, text):
    """Write a deck into folder, run it on one thread and return its log text."""
    deck = folder / deck_name
    log = deck.with_suffix(".log")
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            env=env,
            stdout=log.open("w"),
            stderr=subprocess.STDOUT,
            timeout=NGSPICE_MINUTES * 60,
            check=False,
        )
    except FileNotFoundError as error:
        raise RuntimeError("ngspice is not on the path") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"{deck}: ngspice ran over {NGSPICE_MINUTES} minutes") from error
    output = log.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise RuntimeError(f"{deck}: ngspice reported {failures[0].strip()!r}; see {log}")
    progress(f"{deck_name} ran in {time.monotonic() - start:.1f} s")
    return output


def echoed(log_text, name, deck_name):
    """Return the number that a deck echoed as name = number."""
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.MULTILINE)
    if len(matches) != 1:
        raise MeasurementError(f"{deck_name}: {len(matches)} lines of {name}, expected one")
    try:
        return float(matches[0])
    except ValueError as error:
        raise MeasurementError(f"{deck_name}: {name} = {matches[0]!r}") from error


def one_value(vectors, name, path):
    """Return the single value of a vector."""
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name}")
    values = vectors[name]
    if values.size != 1:
        raise MeasurementError(f"{path}: {name} has {values.size} points, expected one")
    return values[0]


def resistor_check(folder, header, temp):
    """Return the rppd and rhigh noise ratios, after checking the ideal resistor's."""
    run_ngspice(folder, "resistor_noise.sp", RESISTOR_DECK.format(header=header, f_hz=RESISTOR_TEST_HZ))
    path = folder / "resistor_impedance.txt"
    impedance = read_wrdata(path)
    ratios = {}
    for kind in ("rppd", "rhigh", "ideal"):
        z = one_value(impedance, f"v(node_{kind})", path)
        raw = folder / f"resistor_{kind}.raw"
        _, total = device_densities(read_noise_raw(raw))
        ratios[kind] = thermal_ratio(total, z.real, temp)
    if abs(ratios["ideal"] - 1.0) > IDEAL_TOLERANCE:
        raise MeasurementError(
            f"ideal resistor gives {ratios['ideal']:.5f} of 4kT/R; the temperature or the "
            "reading is wrong"
        )
    for kind in ("rppd", "rhigh"):
        if not THERMAL_LOW <= ratios[kind] <= THERMAL_HIGH:
            raise MeasurementError(
                f"{kind} gives {ratios[kind]:.3f} of its thermal noise; the runs would need an "
                "explicit noise source beside each such resistor"
            )
    return ratios


def noise_parameters(folder, header, netlist, vdd, rf_ghz, phases=PHASES):
    """Run the block noise decks in folder and return the model's noise parameters.

    header and netlist are the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
    vdd must be the value that the header sets. Raises on any ngspice error,
    missing vector or failed check.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    if phases < 4:
        raise MeasurementError(f"{phases} phases are too few for one LO period")

    # Check the corner and copy the kit's ngspice start-up file
    header_vdd, temp = header_settings(header)
    if not math.isclose(header_vdd, float(vdd), rel_tol=1e-9):
        raise MeasurementError(f"{header} sets vdd = {header_vdd}, not {vdd}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / SPICEINIT).exists():
        raise RuntimeError("PDK_ROOT is unset or holds no ihp-sg13g2 .spiceinit")
    shutil.copy(Path(pdk_root) / SPICEINIT, folder / ".spiceinit")

    # Check the kit's resistors
    progress(f"resistor check at {temp:g} C")
    ratios = resistor_check(folder, header, temp)

    # Run the front end and the IF chain
    progress(f"mixer runs at {rf_ghz:g} GHz, {phases} LO phases")
    rf_hz = rf_ghz * 1e9
    log = run_ngspice(
        folder,
        "mixer_noise.sp",
        MIXER_DECK.format(
            header=header,
            netlist=netlist,
            root=ROOT,
            rf_ghz=rf_ghz,
            rf_hz=rf_hz,
            lo_hz=rf_hz - IF_HZ,
            if_hz=IF_HZ,
            phases=phases,
            phase_list=" ".join(str(phase) for phase in range(phases)),
        ),
    )
    rf_code = echoed(log, "rf_code", "mixer_noise.sp")
    if_code = echoed(log, "if_code", "mixer_noise.sp")

    # Group the front end's noise at the secondary
    raw = read_noise_raw(folder / "rf_noise.raw")
    devices, total = device_densities(raw)
    rf = group_densities(devices, RF_GROUPS)
    transfer = math.sqrt(total / one_value(raw, INPUT_TOTAL, "rf_noise.raw"))

    # Refer each phase's IF noise to the IF primary
    per_phase = {name: [] for name, _ in IF_GROUPS}
    per_phase["others"] = []
    ztrans = []
    for phase in range(phases):
        path = folder / f"if_ztrans_phase{phase}.txt"
        z = one_value(read_wrdata(path), "v(if_out)", path)
        ztrans.append(abs(z))
        devices, _ = device_densities(read_noise_raw(folder / f"if_noise_phase{phase}.raw"))
        for name, density in group_densities(devices, IF_GROUPS).items():
            per_phase[name].append(refer_to_current(density, z))

    # Take the noise factor against the source at the corner and at 290 K
    gm_factor = noise_factor(rf["source"], (rf["gm"], rf["rfres"]))
    kelvin = temp + ZERO_CELSIUS
    return {
        "gm_noise_factor": gm_factor,
        "gm_noise_factor_290k": 1.0 + (gm_factor - 1.0) * kelvin / STANDARD_KELVIN,
        "temp_c": temp,
        "f_rf_ghz": rf_ghz,
        "rf_code": int(rf_code),
        "source_noise_v2hz": rf["source"],
        "gm_noise_v2hz": rf["gm"],
        "rfres_noise_v2hz": rf["rfres"],
        "quad_rest_rf_noise_v2hz": rf["quad"],
        "others_rf_noise_v2hz": rf["others"],
        "rf_transfer_vv": transfer,
        "quad_noise_a2hz": phase_average(per_phase["quad"]),
        "ifres_noise_a2hz": phase_average(per_phase["ifres"]),
        "buffer_noise_a2hz": phase_average(per_phase["buffer"]),
        "others_if_noise_a2hz": phase_average(per_phase["others"]),
        "if_code": int(if_code),
        "ztrans_ohm": phase_average(ztrans),
        "ztrans_spread_ohm": max(ztrans) - min(ztrans),
        "base_rest_v": echoed(log, "base_rest_p_v", "mixer_noise.sp"),
        "base_swing_v": echoed(log, "base_swing_p_v", "mixer_noise.sp"),
        "quad_noise_phase_a2hz": per_phase["quad"],
        "rppd_noise_ratio": ratios["rppd"],
        "rhigh_noise_ratio": ratios["rhigh"],
    }


def main():
    """Run the decks for one corner and print the parameters."""
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rf-ghz", type=float, default=os.environ.get("SIGNOFF_RF_GHZ"))
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    missing = [
        name for name in ("rf_ghz", "dir", "header", "netlist", "vdd") if getattr(args, name) is None
    ]
    if missing:
        names = ", ".join("--" + name.replace("_", "-") for name in missing)
        parser.error(f"give {names} or run from a signoff command bench")

    # Run and print
    start = time.monotonic()
    parameters = noise_parameters(
        args.dir, args.header, args.netlist, args.vdd, args.rf_ghz, args.phases
    )
    for name, value in parameters.items():
        if isinstance(value, list):
            for phase, item in enumerate(value):
                print(f"{name.replace('_phase_', f'_phase{phase}_')} = {item:.6g}", flush=True)
        elif isinstance(value, int):
            print(f"{name} = {value}", flush=True)
        else:
            print(f"{name} = {value:.6g}", flush=True)
    progress(f"done in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, RuntimeError, OSError) as error:
        sys.exit(f"noise_runs: {error}")
