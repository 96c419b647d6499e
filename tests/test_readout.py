# ============================================================================
# test_readout.py  Readout bench linearity at the deck's mode
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.cds import RecordError  # noqa: E402
from meas.readout import read_mode, readout_linearity  # noqa: E402

C_F = 100e-15
DT = 37e-6


# ---------------------------------------------------------------- synthetic logs
def write_log(path, gain, full_scale, readings=None, mode=None, levels=7):
    """A bench log whose held voltages give the readings asked for, in A."""
    currents = np.linspace(-full_scale, full_scale, levels)
    if readings is None:
        readings = currents
    lines = ["Circuit: readout linearity bench", ""]
    if mode is not False:
        lines.append(mode or f"mode {C_F:g} {gain:g} {full_scale:g}")
    for frame, (current, reading) in enumerate(zip(currents, readings), start=1):
        t_i = frame * 50e-6 + 12e-6
        v_i = 1.03
        v_f = v_i + reading * gain * DT / C_F
        lines.append(f"record {frame} {current:.9e} {t_i:.9e} {v_i:.9e} {t_i + DT:.9e} {v_f:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path, currents


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "meas.readout", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------- figures
@pytest.mark.parametrize("gain, full_scale", [(1, 300e-12), (5, 110e-12), (10, 55e-12)])
def test_straight_line_at_each_mode(tmp_path, gain, full_scale):
    levels = np.linspace(-full_scale, full_scale, 7)
    path, _ = write_log(tmp_path / "run.log", gain, full_scale, 0.99 * levels + 2e-12)
    result = readout_linearity(path)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["gain_err_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert result["gain"] == gain


def test_bow_in_percent_of_the_mode_full_scale(tmp_path):
    full_scale = 55e-12
    levels = np.linspace(-full_scale, full_scale, 7)
    bow = 0.5e-2 * full_scale * (levels / full_scale) ** 2
    path, _ = write_log(tmp_path / "run.log", 10, full_scale, levels + bow)
    # x^2 on seven even levels leaves its largest residual, 5/9 of the peak, at the ends
    assert readout_linearity(path)["inl_pct"] == pytest.approx(0.5 * 5 / 9, rel=1e-6)


def test_gain_twice_the_mode_reads_double(tmp_path):
    full_scale = 110e-12
    levels = np.linspace(-full_scale, full_scale, 7)
    path, _ = write_log(tmp_path / "run.log", 5, full_scale, 2 * levels)
    assert readout_linearity(path)["gain_err_pct"] == pytest.approx(100.0, abs=1e-6)


def test_inverted_reading_has_the_wrong_sign(tmp_path):
    levels = np.linspace(-300e-12, 300e-12, 7)
    path, _ = write_log(tmp_path / "run.log", 1, 300e-12, -levels)
    assert readout_linearity(path)["gain_err_pct"] == pytest.approx(-200.0, abs=1e-6)


def test_cli_prints_both_figures(tmp_path):
    levels = np.linspace(-300e-12, 300e-12, 7)
    path, _ = write_log(tmp_path / "run.log", 1, 300e-12, 1.005 * levels)
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["inl_pct"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["gain_err_pct"]) == pytest.approx(0.5, abs=1e-3)


# ---------------------------------------------------------------- mode line
def test_mode_line_is_read(tmp_path):
    path, _ = write_log(tmp_path / "run.log", 5, 110e-12)
    assert read_mode(path) == (pytest.approx(C_F), 5, pytest.approx(110e-12))


@pytest.mark.parametrize("mode", [
    False,
    "mode 1e-13 3 1.1e-10",
    "mode 1e-13 5 3e-10",
    "mode 1e-13 5",
    "mode 1e-13 five 1.1e-10",
    "mode -1e-13 1 3e-10",
    "mode nan 1 3e-10",
])
def test_bad_mode_fails(tmp_path, mode):
    path, _ = write_log(tmp_path / "run.log", 5, 110e-12, mode=mode)
    with pytest.raises(RecordError):
        readout_linearity(path)
    assert run_cli(path).returncode == 1


def test_two_mode_lines_fail(tmp_path):
    path, _ = write_log(tmp_path / "run.log", 1, 300e-12)
    path.write_text("mode 1e-13 1 3e-10\n" + path.read_text())
    with pytest.raises(RecordError):
        read_mode(path)


def test_levels_off_the_full_scale_fail(tmp_path):
    path, _ = write_log(tmp_path / "run.log", 1, 110e-12, mode="mode 1e-13 1 3e-10")
    with pytest.raises(RecordError):
        readout_linearity(path)


# ---------------------------------------------------------------- broken logs
def test_missing_log_fails(tmp_path):
    result = run_cli(tmp_path / "absent.log")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_truncated_log_fails(tmp_path):
    path, _ = write_log(tmp_path / "run.log", 1, 300e-12)
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(RecordError):
        readout_linearity(path)


def test_garbled_record_fails(tmp_path):
    path, _ = write_log(tmp_path / "run.log", 1, 300e-12)
    path.write_text(path.read_text().replace("record 4 ", "record 4 x"))
    assert run_cli(path).returncode == 1
