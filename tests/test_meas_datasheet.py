"""Tests of the datasheet figures."""

from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from meas.datasheet import SweepRow, best_code_points, normalised, read_sweep, worst_point

CASES = Path(__file__).parent / "cases" / "datasheet"


def row(code, f, gain, nf, rng="low"):
    return SweepRow(range=rng, rf_code=code, if_code=9, rf_ghz=f, gain_db=gain, nf_ssb_db=nf)


def test_made_up_sweep_reads_every_row():
    rows = read_sweep(CASES / "sweep.csv")
    print(f"{len(rows)} rows")
    # Two ranges, 16 codes, 8 frequencies
    assert len(rows) == 256
    assert {r.range for r in rows} == {"low", "high"}
    first = rows[0]
    assert (first.range, first.rf_code, first.if_code, first.rf_ghz) == ("low", 0, 9, 24.25)


def test_best_code_takes_the_most_gain_in_either_order():
    # Code 7 gains 3 dB more than code 2 at 26 GHz, so its NF stands
    for rows in ([row(2, 26.0, -1.0, 14.0), row(7, 26.0, 2.0, 11.0)],
                 [row(7, 26.0, 2.0, 11.0), row(2, 26.0, -1.0, 14.0)]):
        (best,) = best_code_points(rows, "low")
        assert best.rf_code == 7
        assert best.nf_ssb_db == 11.0


def test_best_code_keeps_ranges_and_frequencies_apart():
    rows = [row(0, 41.0, 1.5, 12.0, "high"), row(4, 28.0, 0.5, 12.5), row(9, 25.0, 0.8, 12.2),
            row(3, 28.0, -0.5, 13.0)]
    low = best_code_points(rows, "low")
    assert [(r.rf_ghz, r.rf_code) for r in low] == [(25.0, 9), (28.0, 4)]
    (high,) = best_code_points(rows, "high")
    assert high.rf_code == 0


def test_best_code_of_the_made_up_sweep_follows_its_peak():
    # The made-up peak falls by 0.4 GHz a code from 30 GHz, so 28 GHz takes code 5
    points = best_code_points(read_sweep(CASES / "sweep.csv"), "low")
    at_28 = [p for p in points if p.rf_ghz == 28.0][0]
    assert at_28.rf_code == 5
    assert at_28.gain_db == pytest.approx(1.0, abs=1e-3)


def test_best_code_refuses_an_absent_range():
    with pytest.raises(MeasurementError, match="high range"):
        best_code_points([row(1, 26.0, 0.0, 12.0)], "high")


def test_worst_point_finds_the_largest_value_in_either_order():
    f = np.array([24e9, 25e9, 26e9, 27e9])
    for values, expected in (([-20.0, -12.0, -18.0, -25.0], (25e9, -12.0)),
                             ([-25.0, -18.0, -12.0, -20.0], (26e9, -12.0))):
        assert worst_point(f, values) == expected


def test_worst_point_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        worst_point([1e9, 2e9], [-10.0, np.nan])
    with pytest.raises(MeasurementError):
        worst_point([2e9, 1e9], [-10.0, -12.0])
    with pytest.raises(MeasurementError):
        worst_point([1e9, 2e9, 3e9], [-10.0, -12.0])


def test_normalised_divides_by_the_final_value_with_its_sign():
    # A negative current normalises to +1 at its end
    result = normalised([0.0, -1e-3, -2e-3], -2e-3)
    assert result == pytest.approx([0.0, 0.5, 1.0])
    with pytest.raises(MeasurementError):
        normalised([0.0, 1.0], 0.0)


@pytest.mark.parametrize("name, message", [
    ("missing_column.csv", "missing columns nf_ssb_db"),
    ("garbled.csv", "garbled.csv:3"),
    ("duplicate.csv", "stand twice"),
    ("absent.csv", "file not found"),
])
def test_read_sweep_refuses_broken_files(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_sweep(CASES / name)


def test_read_sweep_refuses_an_unknown_range_and_a_bad_code(tmp_path):
    header = "range,rf_code,if_code,rf_ghz,gain_db,nf_ssb_db\n"
    (tmp_path / "range.csv").write_text(header + "mid,0,9,30.0,0.0,12.0\n")
    (tmp_path / "code.csv").write_text(header + "low,16,9,26.0,0.0,12.0\n")
    (tmp_path / "empty.csv").write_text(header)
    with pytest.raises(MeasurementError, match="neither low nor high"):
        read_sweep(tmp_path / "range.csv")
    with pytest.raises(MeasurementError, match="outside 0 to 15"):
        read_sweep(tmp_path / "code.csv")
    with pytest.raises(MeasurementError, match="no rows"):
        read_sweep(tmp_path / "empty.csv")
