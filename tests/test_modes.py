# ============================================================================
# test_modes.py  Mode linearity tests
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.cds import RecordError  # noqa: E402
from meas.modes import FULL_SCALE, mode_from_environment, mode_linearity, read_figure  # noqa: E402

CASES = ROOT / "tests" / "cases"
G10 = {"SIGNOFF_CF_SEL": "0", "SIGNOFF_GAIN": "10"}
G5 = {"SIGNOFF_CF_SEL": "0", "SIGNOFF_GAIN": "5"}
CF1 = {"SIGNOFF_CF_SEL": "1", "SIGNOFF_GAIN": "1"}


def run_cli(name, environ):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(environ)
    command = [sys.executable, "-m", "meas.modes", str(CASES / name)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


# ----------------------------------------------------------------------------
# Mode
# ----------------------------------------------------------------------------

def test_full_scales():
    assert FULL_SCALE[0, 1] == 300e-12
    assert FULL_SCALE[0, 5] == 110e-12
    assert FULL_SCALE[0, 10] == 55e-12
    assert FULL_SCALE[1, 1] == 3e-9


@pytest.mark.parametrize("environ, mode", [(G10, (0, 10)), (CF1, (1, 1)),
                                           ({"SIGNOFF_CF_SEL": "1.0", "SIGNOFF_GAIN": "5"},
                                            (1, 5))])
def test_mode_from_environment(environ, mode):
    assert mode_from_environment(environ) == mode


@pytest.mark.parametrize("environ, text", [({"SIGNOFF_GAIN": "10"}, "SIGNOFF_CF_SEL is not set"),
                                           ({"SIGNOFF_CF_SEL": "0"}, "SIGNOFF_GAIN is not set"),
                                           ({"SIGNOFF_CF_SEL": "0", "SIGNOFF_GAIN": "ten"},
                                            "not a number"),
                                           ({"SIGNOFF_CF_SEL": "0", "SIGNOFF_GAIN": "5.5"},
                                            "not a whole number"),
                                           ({"SIGNOFF_CF_SEL": "0", "SIGNOFF_GAIN": "6"},
                                            "no mode")])
def test_bad_mode(environ, text):
    with pytest.raises(ValueError, match=text):
        mode_from_environment(environ)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["mode_g10.log", "mode_g10_reversed.log",
                                  "mode_g10_negative.log"])
def test_bow_at_gain_10(name):
    result = mode_linearity(CASES / name, G10)
    assert result["inl_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["gain_err_pct"] == pytest.approx(-3.0, abs=1e-6)


@pytest.mark.parametrize("name, worst", [("mode_g5_cubic.log", 3),
                                         ("mode_g5_cubic_mirrored.log", 1)])
def test_worst_level_either_side(name, worst):
    result = mode_linearity(CASES / name, G5)
    assert result["inl_pct"] == pytest.approx(0.34, abs=1e-6)
    assert result["worst_level"] == worst


def test_one_picofarad():
    result = mode_linearity(CASES / "mode_cf1.log", CF1)
    assert result["inl_pct"] == pytest.approx(0.4, abs=1e-6)
    assert result["gain_err_pct"] == pytest.approx(-1.0, abs=1e-6)


def test_read_figure():
    assert read_figure(CASES / "mode_g10.log", "cf_ff") == 100
    with pytest.raises(RecordError, match="2 lines give step_err_pct"):
        read_figure(CASES / "mode_g10.log", "step_err_pct")


@pytest.mark.parametrize("name, environ, text",
                         [("mode_g10.log", G5, "full scale of 5.5e-11 A"),
                          ("mode_g10_unit_cf.log", G10, "not within 30%"),
                          ("mode_g10_truncated.log", G10, "4 records, expected 5"),
                          ("mode_g10_no_cf.log", G10, "0 lines give cf_ff"),
                          ("mode_g10_cf_garbled.log", G10, "cf_ff is not a number"),
                          ("mode_g10_two_scales.log", G10, "2 lines give fullscale_pa"),
                          ("no_such.log", G10, "cannot read")])
def test_bad_logs(name, environ, text):
    with pytest.raises(ValueError, match=text):
        mode_linearity(CASES / name, environ)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_bow():
    completed = run_cli("mode_g10.log", G10)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["inl_pct"] == pytest.approx(0.5, abs=1e-4)
    assert result["gain_err_pct"] == pytest.approx(-3.0, abs=1e-4)


@pytest.mark.parametrize("name, environ, text",
                         [("mode_g10.log", {"SIGNOFF_GAIN": "10"}, "SIGNOFF_CF_SEL is not set"),
                          ("mode_g10.log", CF1, "full scale"),
                          ("mode_g10_truncated.log", G10, "4 records, expected 5"),
                          ("no_such.log", G10, "cannot read")])
def test_cli_failures(name, environ, text):
    completed = run_cli(name, environ)
    assert completed.returncode != 0
    assert text in completed.stderr
    assert "inl_pct" not in completed.stdout
