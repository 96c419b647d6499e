# ============================================================================
# test_linearity.py  Best-fit linearity tests
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.linearity import linearity, log_linearity  # noqa: E402

CASES = ROOT / "tests" / "cases"
LEVELS = np.linspace(-300e-12, 300e-12, 7)


def run_cli(name, *options):
    command = [sys.executable, "-m", "meas.linearity", str(CASES / name),
               "--cf", "100e-15", "--gain", "1", "--levels", "7", *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_straight_line():
    result = linearity(LEVELS, 0.98 * LEVELS + 4e-12)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["gain_err_pct"] == pytest.approx(-2.0, abs=1e-9)
    assert result["intercept"] == pytest.approx(4e-12, rel=1e-9)


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_factor_and_sign(scale):
    result = linearity(LEVELS, scale * LEVELS)
    assert result["gain_err_pct"] == pytest.approx(100.0 * (scale - 1.0), abs=1e-9)


@pytest.mark.parametrize("bow", [3e7, -3e7])
def test_bow_worst_at_the_ends(bow):
    result = linearity(LEVELS, LEVELS + bow * LEVELS ** 2)
    assert result["inl_pct"] == pytest.approx(0.5, abs=1e-9)
    assert result["worst_level"] in (0, 6)


def test_bow_worst_at_the_centre():
    levels = np.array([-300e-12, 0.0, 300e-12])
    result = linearity(levels, levels - 3e7 * levels ** 2)
    assert result["inl_pct"] == pytest.approx(0.6, abs=1e-9)
    assert result["worst_level"] == 1


def test_order_does_not_matter():
    forward = linearity(LEVELS, LEVELS + 3e7 * LEVELS ** 2)
    backward = linearity(LEVELS[::-1], (LEVELS + 3e7 * LEVELS ** 2)[::-1])
    assert backward["inl_pct"] == pytest.approx(forward["inl_pct"], rel=1e-12)
    assert backward["gain_err_pct"] == pytest.approx(forward["gain_err_pct"], abs=1e-9)


def test_full_scale_sets_the_percentage():
    result = linearity(LEVELS, LEVELS + 3e7 * LEVELS ** 2, full_scale=150e-12)
    assert result["inl_pct"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("i_in, i_out", [([1e-12, 2e-12], [1e-12, 2e-12]),
                                         ([1e-12] * 3, [1e-12, 2e-12, 3e-12]),
                                         ([1e-12, 2e-12, 3e-12], [1e-12, 2e-12])])
def test_rejects_degenerate_input(i_in, i_out):
    with pytest.raises(ValueError):
        linearity(i_in, i_out)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["bow.log", "bow_reversed.log", "bow_negative.log"])
def test_bow_log(name):
    result = log_linearity(CASES / name, 100e-15, 1, 7)
    assert result["inl_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["gain_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_bow_centre_log():
    result = log_linearity(CASES / "bow_centre.log", 100e-15, 1, 3)
    assert result["inl_pct"] == pytest.approx(0.6, abs=1e-6)


def test_cli_ramp():
    completed = run_cli("ramp.log")
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["gain_err_pct"] == pytest.approx(-2.0, abs=1e-4)


def test_cli_bow():
    result = figures(run_cli("bow.log").stdout)
    assert result["inl_pct"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("name, text", [("swapped.log", "swapped"),
                                        ("truncated.log", "5 records, expected 7"),
                                        ("cut_line.log", "3 fields"),
                                        ("garbled.log", "not a number"),
                                        ("no_such.log", "cannot read")])
def test_cli_bad_logs(name, text):
    completed = run_cli(name)
    assert completed.returncode != 0
    assert text in completed.stderr
    assert name in completed.stderr
    assert "inl_pct" not in completed.stdout
