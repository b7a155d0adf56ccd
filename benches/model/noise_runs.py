"""Block noise runs for the real-number model.

Writes and runs the .noise decks that give the model its noise parameters at
one corner, from the corner's header and cell netlist:

1. the kit's rppd and rhigh against an ideal resistor, each as its output
   noise density over 4 k T Re(Z);
2. the front end at f_RF: the whole mixer with the LO at rest, after the
   trim, driven by one differential source through two 50 ohm resistors,
   the output across the RF resonator's secondary, grouped into source, Gm
   stage and RF resonator;
3. the quad and the IF chain alone at 8 GHz, at the trimmed codes, at N
   frozen LO phases, the output at if_out, each group referred to a
   differential current into the IF primary through that phase's
   transimpedance and averaged over phases. Phases N/2 + 1 to N - 1 repeat
   earlier ones and are not run.

A front end alone (--front-end-only) runs 1 and 2, with the RF half of the
trim. Run from a signoff command bench, it takes the header, netlist,
folder and vdd from the SIGNOFF_ variables and prints the parameters as
name = value.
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
from meas.model import first_half_phases, mirror_phases  # noqa: E402
from meas.ngspice import read_wrdata  # noqa: E402
from meas.noise import (  # noqa: E402
    ZERO_CELSIUS,
    device_densities,
    group_densities,
    noise_factor,
    noise_transfer,
    phase_average,
    read_noise_raw,
    refer_to_current,
    thermal_ratio,
)

IF_HZ = 8e9
STANDARD_KELVIN = 290.0
RESISTOR_TEST_HZ = 1e9
PHASES = 16
SPICEINIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")

# LO at the bench's 0 dBm, peak a side open-circuit, as benches/fixture.spice sets
LO_VPK = 0.447

# Split the shared trim where its IF half begins
TRIM = ROOT / "benches/trim.spice"
IF_TRIM_MARK = "* pick the IF code"
RF_TRIM_ECHO = 'echo "rf_code = $rf_best"'
RF_TRIM_CLOSE = """\
* open the injection and return to the stimulus
alterparam inj=0
alterparam rinj=1e12
alterparam rf_ac=0
.endc
"""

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

# Group the devices of the IF runs by instance path, in the whole mixer
IF_GROUPS = (
    ("quad", ("xdut.xcore.xquad",)),
    ("ifres", ("xdut.xifcoil", "xdut.xcore.xifarray")),
    ("buffer", ("xdut.xcore.xifbuf",)),
)

# and in the quad and IF chain alone
IF_BLOCK_GROUPS = (
    ("quad", ("xquad",)),
    ("ifres", ("xifcoil", "xifarray")),
    ("buffer", ("xifbuf",)),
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
.options method=gear reltol=1e-4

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

FRONT_END_DECK = """\
* mixer front-end noise
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.include {root}/spice/dufband_core.spice
.include {root}/spice/dufband_mixer.spice
.options method=gear reltol=1e-4
.param rf_ghz={rf_ghz}
.param range_hi={{rf_ghz > 33 ? 1 : 0}}
.include {root}/benches/reference.spice
.include {root}/benches/fixture.spice
.param source_r=1e12 noise_ac=0

* drive RF from one differential source through 50 ohm a side
* The ideal balun keeps the fixture's two RF sources out of the .noise
* input, which takes one source. Its resistors stay open for the trim.
vnoise_in balun 0 dc 0 ac {{noise_ac}}
esource_p source_p 0 balun 0 0.5
esource_n source_n 0 balun 0 -0.5
rsource_p source_p rf_p {{source_r}}
rsource_n source_n rf_n {{source_r}}

{trim}

.control
set num_threads=1
set sqrnoise
set filetype=ascii

* run the front end at RF with the LO at rest
alterparam lo_on=0
alterparam source_r=50
alterparam noise_ac=1
reset
alter rrf_p = 1e12
alter rrf_n = 1e12
noise v(xdut.rf_sec_p, xdut.rf_sec_n) vnoise_in lin 1 {rf_hz} {rf_hz} 1
write rf_noise.raw
.endc
.end
"""

# The quad and IF chain alone, at the trimmed codes
# The quad with its bias, the RF coil's secondary with the RF array (as in
# benches/model/quad_convert.sp), the IF coil, the IF array and the IF buffer
# into 50 ohm, with the route estimates of spice/dufband_core.spice.
CHAIN_BLOCK_NETLIST = """\
* quad and IF chain noise at frozen LO phases
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.options method=gear reltol=1e-4
.param rail={{vdd}}
.param wire_quad_emit_l=6p wire_quad_emit_c=3f
.param wire_quad_tail_l=10p wire_quad_tail_c=3f
.param bank_rf_pri_l=6p wire_rf_pri_c=2f bank_rf_sec_l=8p wire_rf_sec_c=3f
.param wire_if_l=10p wire_if_c=4f

* supply, enable and the trimmed codes
vsupply vdd 0 {{rail}}
ven bias_en 0 {{rail}}
ven_n bias_en_n 0 0
{code_sources}

* bias from the bench reference, with the Gm pair's load on vb_gm
.include {root}/benches/reference.spice
viref iref_bench iref 0
cpin_iref iref 0 100f
xbias vdd 0 iref bias_en bias_en_n vb_gm vb_quad vg_tail vg_loop tail_sense ibuf dufband_bias
xgm_load_p vdd vb_gm 0 0 npn13G2 Nx=2
xgm_load_n vdd vb_gm 0 0 npn13G2 Nx=2
.nodeset v(xbias.reference)=0.5

* rest the LO pins on 50 ohm a side
vlo_p lo_src_p 0 dc 0 ac 0
vlo_n lo_src_n 0 dc 0 ac 0
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* place the quad
xquad quad_emit_p quad_emit_n quad_tail lo_p lo_n quad_coll_p quad_coll_n vb_quad vg_tail
+ vg_loop tail_sense 0 dufband_quad

* RF resonator with both banks, its primary fed from vdd alone
xrfcoil rf_pri_p rf_pri_n vdd rf_sec_p rf_sec_n rf_tail xfmr_rf
xrfarray bank_pri_p bank_pri_n bank_sec_p bank_sec_n rf_sw0 rf_sw1 rf_sw2 rf_sw3 0 dufband_rfarray
lbank_pri_p rf_pri_p bank_pri_p {{bank_rf_pri_l}}
lbank_pri_n rf_pri_n bank_pri_n {{bank_rf_pri_l}}
lbank_sec_p rf_sec_p bank_sec_p {{bank_rf_sec_l}}
lbank_sec_n rf_sec_n bank_sec_n {{bank_rf_sec_l}}
cw_rf_pri_p rf_pri_p 0 {{wire_rf_pri_c}}
cw_rf_pri_n rf_pri_n 0 {{wire_rf_pri_c}}
cw_rf_sec_p rf_sec_p 0 {{wire_rf_sec_c}}
cw_rf_sec_n rf_sec_n 0 {{wire_rf_sec_c}}
lquad_emit_p rf_sec_p quad_emit_p {{wire_quad_emit_l}}
lquad_emit_n rf_sec_n quad_emit_n {{wire_quad_emit_l}}
cw_quad_emit_p quad_emit_p 0 {{wire_quad_emit_c}}
cw_quad_emit_n quad_emit_n 0 {{wire_quad_emit_c}}
lquad_tail rf_tail quad_tail {{wire_quad_tail_l}}
cw_quad_tail quad_tail 0 {{wire_quad_tail_c}}

* IF resonator with its array, into the buffer and 50 ohm
lquad_coll_p quad_coll_p if_pri_p {{wire_if_l}}
lquad_coll_n quad_coll_n if_pri_n {{wire_if_l}}
cw_quad_coll_p quad_coll_p 0 {{wire_if_c}}
cw_quad_coll_n quad_coll_n 0 {{wire_if_c}}
xifcoil if_pri_p if_pri_n vdd if_sec_p if_sec_n vcs xfmr_if
xifarray if_pri_p if_pri_n ifarray_sec_p ifarray_sec_n if_sw0 if_sw1 if_sw2 if_sw3 0 dufband_ifarray
lifarray_sec_p if_sec_p ifarray_sec_p {{wire_if_l}}
lifarray_sec_n if_sec_n ifarray_sec_n {{wire_if_l}}
lifbuf_p if_sec_p ifbuf_in_p {{wire_if_l}}
lifbuf_n if_sec_n ifbuf_in_n {{wire_if_l}}
cw_ifbuf_p ifbuf_in_p 0 {{wire_if_c}}
cw_ifbuf_n ifbuf_in_n 0 {{wire_if_c}}
xifbuf vdd 0 ifbuf_in_p ifbuf_in_n if_out vcs ibuf bias_en bias_en_n dufband_ifbuf
rload if_out 0 50
"""

# The whole mixer in its fixture, at the trimmed codes, for comparison
CHAIN_MIXER_NETLIST = """\
* mixer IF chain noise at frozen LO phases
.include {header}
.include {netlist}
.include {root}/spice/coils.spice
.include {root}/spice/dufband_core.spice
.include {root}/spice/dufband_mixer.spice
.options method=gear reltol=1e-4
.param rf_ghz={rf_ghz}
.param range_hi={{rf_ghz > 33 ? 1 : 0}}
.include {root}/benches/reference.spice
.include {root}/benches/fixture.spice
"""

# Freeze the bases, inject into the IF primary and run the phases
# The forcing source joins its base only after the rest point and the LO
# swing are taken. The LO is AC-coupled inside the quad, so its pins cannot
# set the bases.
CHAIN_RUNS = """
* freeze the quad's bases at DC through 1 H, open at the IF
vphase_p phase_src_p 0 dc 0
vphase_n phase_src_n 0 dc 0
rphase_p phase_src_p phase_mid_p 1e12
rphase_n phase_src_n phase_mid_n 1e12
lphase_p phase_mid_p {quad}.base_p 1
lphase_n phase_mid_n {quad}.base_n 1

* inject a differential current into the IF primary, into its p side
iztrans {if_pri}_n {if_pri}_p dc 0 ac 0

.control
set num_threads=1
set sqrnoise
set filetype=ascii
{setup}
* take the quad's base voltages at rest
op
let rest_p = v({quad}.base_p)
let rest_n = v({quad}.base_n)
set base_rest_p = "$&rest_p"
set base_rest_n = "$&rest_n"
echo "base_rest_p_v = $base_rest_p"
echo "base_rest_n_v = $base_rest_n"
destroy all

* take the LO amplitude at the bases
alter vlo_p acmag = {lo_vpk}
alter vlo_n acmag = {lo_vpk}
alter vlo_n acphase = 180
ac lin 1 {lo_hz} {lo_hz}
let swing_p = mag(v({quad}.base_p))
let swing_n = mag(v({quad}.base_n))
set base_swing_p = "$&swing_p"
set base_swing_n = "$&swing_n"
echo "base_swing_p_v = $base_swing_p"
echo "base_swing_n_v = $base_swing_n"
destroy all
alter vlo_p acmag = 0
alter vlo_n acmag = 0

* run the IF chain at each frozen LO phase of the first half period
* The .noise run's own transfer gives Z_T, so no AC run repeats its
* operating point.
alter rphase_p = 1m
alter rphase_n = 1m
alter iztrans acmag = 1
foreach phase {phase_list}
  let cosine = cos(2*pi*$phase/{phases})
  let level_p = $base_rest_p + $base_swing_p*cosine
  let level_n = $base_rest_n - $base_swing_n*cosine
  alter vphase_p dc = $&level_p
  alter vphase_n dc = $&level_n
  noise v(if_out) iztrans lin 1 {if_hz} {if_hz} 1
  write if_noise_phase{{$phase}}.raw
  destroy all
  echo "phase $phase done"
end
.endc
.end
"""

# Open the fixture's IF injection and set the codes in the whole mixer
CHAIN_MIXER_SETUP = """
* set the trimmed codes and open the IF injection
alterparam rf_code={rf_code}
alterparam if_code={if_code}
alterparam rinj=1e12
reset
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
        with log.open("w") as stream:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=folder,
                env=env,
                stdout=stream,
                stderr=subprocess.STDOUT,
                check=False,
            )
    except FileNotFoundError as error:
        raise RuntimeError("ngspice is not on the path") from error
    output = log.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice exited with {result.returncode}; see {log}")
    failures = [line for line in output.splitlines() if FAILURE.search(line)]
    if failures:
        raise RuntimeError(f"{deck}: ngspice reported {failures[0].strip()!r}; see {log}")
    progress(f"{deck_name} ran in {time.monotonic() - start:.1f} s")
    return output


def rf_trim_text():
    """Return the RF half of benches/trim.spice, closed as the whole trim closes.

    A front end that needs no IF code skips the trim's IF half, its search
    and its sweep, each an operating point of the whole mixer. The half ends
    at the IF half's first comment, which must stand once, after the RF
    code's echo.
    """
    text = TRIM.read_text()
    head, mark, _ = text.partition(IF_TRIM_MARK)
    if text.count(IF_TRIM_MARK) != 1 or RF_TRIM_ECHO not in head:
        raise RuntimeError(
            f"{TRIM}: no single line {IF_TRIM_MARK!r} after {RF_TRIM_ECHO!r}; "
            "the RF half of the trim cannot be taken"
        )
    return f"* the RF half of {TRIM.relative_to(ROOT)}\n" + head + RF_TRIM_CLOSE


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


def code_sources(rf_code, if_code):
    """Return the DC sources that hold the RF and IF switches at two codes."""
    lines = []
    for kind, code in (("rf", rf_code), ("if", if_code)):
        for bit in range(4):
            level = (code >> bit) & 1
            lines.append(f"v{kind}_sw{bit} {kind}_sw{bit} 0 {{rail*{level}}}")
    return "\n".join(lines)


def chain_deck(header, netlist, rf_ghz, rf_code, if_code, phases, whole_mixer):
    """Return the deck of the quad and IF chain at the frozen phases of half a period."""
    fields = dict(header=header, netlist=netlist, root=ROOT, rf_ghz=rf_ghz)
    if whole_mixer:
        netlist_text = CHAIN_MIXER_NETLIST.format(**fields)
        quad, if_pri = "xdut.xcore.xquad", "xdut.if_pri"
        setup = CHAIN_MIXER_SETUP.format(rf_code=rf_code, if_code=if_code)
    else:
        netlist_text = CHAIN_BLOCK_NETLIST.format(
            **fields, code_sources=code_sources(rf_code, if_code)
        )
        quad, if_pri = "xquad", "if_pri"
        setup = ""
    runs = CHAIN_RUNS.format(
        quad=quad,
        if_pri=if_pri,
        setup=setup,
        lo_vpk=LO_VPK,
        lo_hz=rf_ghz * 1e9 - IF_HZ,
        if_hz=IF_HZ,
        phases=phases,
        phase_list=" ".join(str(phase) for phase in first_half_phases(phases)),
    )
    return netlist_text + runs


def chain_parameters(folder, log, phases, whole_mixer):
    """Refer each phase's IF noise to the IF primary and average over the period."""
    groups = IF_GROUPS if whole_mixer else IF_BLOCK_GROUPS
    per_phase = {name: [] for name, _ in groups}
    per_phase["others"] = []
    ztrans = []
    for phase in first_half_phases(phases):
        vectors = read_noise_raw(folder / f"if_noise_phase{phase}.raw")
        z = noise_transfer(vectors)
        ztrans.append(z)
        devices, _ = device_densities(vectors)
        for name, density in group_densities(devices, groups).items():
            per_phase[name].append(refer_to_current(density, z))

    # Fill the second half period from the first
    per_phase = {name: mirror_phases(values, phases) for name, values in per_phase.items()}
    ztrans = mirror_phases(ztrans, phases)
    return {
        "quad_noise_a2hz": phase_average(per_phase["quad"]),
        "ifres_noise_a2hz": phase_average(per_phase["ifres"]),
        "buffer_noise_a2hz": phase_average(per_phase["buffer"]),
        "others_if_noise_a2hz": phase_average(per_phase["others"]),
        "ztrans_ohm": phase_average(ztrans),
        "ztrans_spread_ohm": max(ztrans) - min(ztrans),
        "base_rest_v": echoed(log, "base_rest_p_v", "chain_noise.sp"),
        "base_swing_v": echoed(log, "base_swing_p_v", "chain_noise.sp"),
        "quad_noise_phase_a2hz": per_phase["quad"],
    }


def noise_parameters(folder, header, netlist, vdd, rf_ghz, phases=PHASES, if_chain=True,
                     whole_mixer=False):
    """Run the block noise decks in folder and return the model's noise parameters.

    header and netlist are the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
    vdd must be the value that the header sets. With if_chain False, only the
    resistor check and the front end run, and the IF code is not trimmed.
    With whole_mixer True, the IF chain's phases run on the whole mixer in
    place of the quad and IF chain alone. Raises on any ngspice error,
    missing vector or failed check.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    if if_chain:
        first_half_phases(phases)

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

    # Trim and run the front end on the whole mixer
    progress(f"front end at {rf_ghz:g} GHz" + ("" if if_chain else ", RF trim alone"))
    rf_hz = rf_ghz * 1e9
    trim = f".include {ROOT}/benches/trim.spice" if if_chain else rf_trim_text()
    log = run_ngspice(
        folder,
        "front_end_noise.sp",
        FRONT_END_DECK.format(
            header=header, netlist=netlist, root=ROOT, rf_ghz=rf_ghz, rf_hz=rf_hz, trim=trim
        ),
    )
    rf_code = int(echoed(log, "rf_code", "front_end_noise.sp"))

    # Group the front end's noise at the secondary
    raw = read_noise_raw(folder / "rf_noise.raw")
    devices, _ = device_densities(raw)
    rf = group_densities(devices, RF_GROUPS)

    # Take the noise factor against the source at the corner and at 290 K
    gm_factor = noise_factor(rf["source"], (rf["gm"], rf["rfres"]))
    kelvin = temp + ZERO_CELSIUS
    parameters = {
        "gm_noise_factor": gm_factor,
        "gm_noise_factor_290k": 1.0 + (gm_factor - 1.0) * kelvin / STANDARD_KELVIN,
        "temp_c": temp,
        "f_rf_ghz": rf_ghz,
        "rf_code": rf_code,
        "source_noise_v2hz": rf["source"],
        "gm_noise_v2hz": rf["gm"],
        "rfres_noise_v2hz": rf["rfres"],
        "quad_rest_rf_noise_v2hz": rf["quad"],
        "others_rf_noise_v2hz": rf["others"],
        "rf_transfer_vv": noise_transfer(raw),
        "rppd_noise_ratio": ratios["rppd"],
        "rhigh_noise_ratio": ratios["rhigh"],
    }
    if not if_chain:
        return parameters

    # Run the quad and IF chain at the trimmed codes
    if_code = int(echoed(log, "if_code", "front_end_noise.sp"))
    where = "the whole mixer" if whole_mixer else "the quad and IF chain alone"
    progress(f"{where} at {len(first_half_phases(phases))} of {phases} LO phases")
    log = run_ngspice(
        folder,
        "chain_noise.sp",
        chain_deck(header, netlist, rf_ghz, rf_code, if_code, phases, whole_mixer),
    )
    parameters["if_code"] = if_code
    parameters.update(chain_parameters(folder, log, phases, whole_mixer))
    return parameters


def main():
    """Run the decks for one corner and print the parameters."""
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rf-ghz", type=float, default=os.environ.get("SIGNOFF_RF_GHZ"))
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--front-end-only", action="store_true",
                        help="run the resistor check and the front end alone")
    parser.add_argument("--whole-mixer", action="store_true",
                        help="run the IF chain's phases on the whole mixer")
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
        args.dir, args.header, args.netlist, args.vdd, args.rf_ghz, args.phases,
        if_chain=not args.front_end_only, whole_mixer=args.whole_mixer,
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
