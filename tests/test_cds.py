# ============================================================================
# test_cds.py  CDS current and record reader tests
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.cds import RecordError, cds_current, frame_currents, read_records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = np.linspace(-300e-12, 300e-12, 7)


# ----------------------------------------------------------------------------
# Current formula
# ----------------------------------------------------------------------------

def test_full_scale_at_unity_gain():
    current = cds_current(0.45, 0.567, 100e-15, 1, 39e-6)
    assert current == pytest.approx(300e-12, rel=1e-9)


def test_gain_and_capacitor_scale():
    current = cds_current(0.60, 0.60 - 0.0936, 1e-12, 10, 39e-6)
    assert current == pytest.approx(-240e-12, rel=1e-9)


def test_arrays():
    currents = cds_current([0.4, 0.5], [0.439, 0.461], 100e-15, 1, [39e-6, 39e-6])
    assert currents == pytest.approx([100e-12, -100e-12], rel=1e-9)


@pytest.mark.parametrize("c_f, gain, dt", [(0, 1, 39e-6), (100e-15, 0, 39e-6),
                                           (100e-15, 1, 0), (100e-15, 1, -39e-6)])
def test_rejects_non_positive_scale(c_f, gain, dt):
    with pytest.raises(ValueError):
        cds_current(0.4, 0.5, c_f, gain, dt)


# ----------------------------------------------------------------------------
# Good logs
# ----------------------------------------------------------------------------

def test_ramp_slope_and_offset():
    records = read_records(CASES / "ramp.log", expected=7)
    assert [record.frame for record in records] == list(range(1, 8))
    currents = frame_currents(records, 100e-15, 1)
    assert currents == pytest.approx(0.98 * LEVELS + 4e-12, rel=1e-6, abs=1e-17)


def test_ramp_uses_each_frame_interval():
    records = read_records(CASES / "ramp_gain10.log", expected=7)
    assert records[5].t_f - records[5].t_i == pytest.approx(40e-6)
    currents = frame_currents(records, 100e-15, 10)
    assert currents == pytest.approx(LEVELS / 10, rel=1e-6, abs=1e-17)


def test_ramp_wrong_gain_is_visible():
    records = read_records(CASES / "ramp_gain10.log")
    currents = frame_currents(records, 100e-15, 1)
    assert currents[-1] == pytest.approx(300e-12, rel=1e-6)


# ----------------------------------------------------------------------------
# Bad logs
# ----------------------------------------------------------------------------

def expect_error(name, expected=None, line=None, text=""):
    path = CASES / name
    with pytest.raises(RecordError) as caught:
        read_records(path, expected=expected)
    message = str(caught.value)
    assert str(path) in message
    assert text in message
    assert caught.value.line == line
    return caught.value


def test_swapped_samples():
    expect_error("swapped.log", expected=7, line=10, text="swapped")


def test_truncated_record_count():
    expect_error("truncated.log", expected=7, text="5 records, expected 7")


def test_cut_line():
    expect_error("cut_line.log", expected=7, line=12, text="3 fields")


def test_garbled_field():
    expect_error("garbled.log", line=8, text="not a number")


def test_nan_field():
    expect_error("nan.log", line=9, text="nan")


def test_duplicate_frame():
    expect_error("duplicate.log", line=9, text="frame 3 recorded twice")


def test_missing_file():
    error = expect_error("no_such.log", text="cannot read")
    assert isinstance(error, ValueError)


def test_log_without_records(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("ngspice-45 done\nrecorded nothing\n")
    with pytest.raises(RecordError, match="no record lines"):
        read_records(path)
