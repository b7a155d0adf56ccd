"""Tests of the typical conversion's summary."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from sim_summary import SummaryError, report, summarise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sim"
RUN = Path("spec") / "gain" / "tt_rf_ghz_28.0"


def test_typical_run_gives_its_figures():
    figures = summarise(CASES / "typical")
    print("\n".join(report(figures)))
    assert figures["condition"] == "tt, 1.2 V, 27 C"
    assert figures["rf_ghz"] == 28.0
    assert figures["gain_db"] == 0.7001
    assert figures["power_mw"] == 19.37
    assert (figures["rf_code"], figures["if_code"]) == (5, 9)
    assert (figures["tail_lo_off_ma"], figures["tail_lo_on_ma"]) == (4.29661, 4.258)


def test_typical_run_names_each_cell_view():
    views = summarise(CASES / "typical")["netlists"]
    drawn = ("dufband_bias", "dufband_gm", "dufband_rfarray", "dufband_quad", "dufband_ifarray")
    assert {name: views[name] for name in drawn} == dict.fromkeys(drawn, "extracted layout (Magic)")
    assert (views["dufband_ctrl"], views["dufband_ifbuf"]) == ("schematic", "schematic")
    assert len(views) == 7


def test_garbled_value_fails():
    with pytest.raises(SummaryError, match="row convert_tt has the value 'n/a'"):
        summarise(CASES / "garbled")


@pytest.mark.parametrize("name", ["spec/values.csv", f"{RUN}/run.sp", f"{RUN}/run.log",
                                  f"{RUN}/post.log", f"{RUN}/cells.spice"])
def test_missing_file_fails(tmp_path, name):
    shutil.copytree(CASES / "typical", tmp_path / "run")
    (tmp_path / "run" / name).unlink()
    with pytest.raises(SummaryError, match=Path(name).name):
        summarise(tmp_path / "run")


@pytest.mark.parametrize("old, new, message", [
    ("if_code = 9", "if_code = x", "if_code = x, which is no number"),
    ("rf_code = 5", "", "prints no rf_code"),
    ("tail_lo_off_ma = 4.29661", "tail_lo_off_ma = nan", "which is no number"),
    ("rf_code = 5", "rf_code = 5.5", "which is no code"),
])
def test_missing_or_garbled_figure_fails(tmp_path, old, new, message):
    shutil.copytree(CASES / "typical", tmp_path / "run")
    log = tmp_path / "run" / RUN / "run.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(SummaryError, match=message):
        summarise(tmp_path / "run")


def test_post_script_error_fails(tmp_path):
    shutil.copytree(CASES / "typical", tmp_path / "run")
    log = tmp_path / "run" / RUN / "post.log"
    log.write_text(log.read_text() + "Traceback (most recent call last):\n")
    with pytest.raises(SummaryError, match="ends in a Python error"):
        summarise(tmp_path / "run")


def test_second_run_folder_fails(tmp_path):
    shutil.copytree(CASES / "typical", tmp_path / "run")
    shutil.copytree(tmp_path / "run" / RUN, tmp_path / "run" / "spec" / "gain" / "tt_rf_ghz_26.0")
    with pytest.raises(SummaryError, match="2 run folders"):
        summarise(tmp_path / "run")


def test_main_exits_with_the_message(tmp_path, monkeypatch, capsys):
    import sim_summary

    monkeypatch.setattr(sys, "argv", ["sim_summary.py", str(tmp_path)])
    with pytest.raises(SystemExit, match="sim_summary: no .*values.csv"):
        sim_summary.main()
