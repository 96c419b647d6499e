# ============================================================================
# test_noise_parts.py  Split of the folded noise into its parts
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.noise_parts import input_switch, parts, read_ascii_raw  # noqa: E402

SIN = "m.xdut.xint.x7.msky130_fd_pr__nfet_01v8"
PAIR = "m.xdut.xint.x3.msky130_fd_pr__pfet_01v8_lvt"

EXTRACTED = """\
.subckt integ_core in vint vcmd vclamp tramp sin rst_int restore cf tst ib vdda vssa
X3 xota_f1 x xota_tail vdda sky130_fd_pr__pfet_01v8_lvt w=25 l=1.5
X7 x sin in vcmd sky130_fd_pr__nfet_01v8 w=3 l=0.15
X9 x xnet_sinb x vcmd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends
"""

SCHEMATIC = """\
.subckt integ_net in x vint vcmd tramp sin rst_int restore cf tst vdda vssa
xsin in   sin  x    vcmd sky130_fd_pr__nfet_01v8 w=3   l=0.15
xsid x    sinb x    vcmd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends integ_net
.subckt integ_core in vint vcmd vclamp tramp sin rst_int restore cf tst ib vdda vssa
xota vclamp x  vint ib vdda vssa ota_miller
xnet in   x    vint vcmd tramp sin rst_int restore cf tst vdda vssa integ_net
.ends integ_core
"""


def write_raw(path, vectors):
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    for k, name in enumerate(vectors):
        lines.append(f"\t{k}\t{name}\tvoltage")
    lines.append("Values:")
    for k, value in enumerate(vectors.values()):
        lines.append(f" 0\t{value}" if k == 0 else f"\t{value}")
    path.write_text("\n".join(lines) + "\n")


def run_dir(tmp_path, netlist, vectors):
    (tmp_path / "cells.spice").write_text(netlist)
    write_raw(tmp_path / "noise_parts.raw", vectors)
    return tmp_path


def sample_vectors():
    sin_thermal, pair_thermal, pair_flicker, resistor = 3e-6, 4e-6, 2e-6, 1e-6
    pair = math.hypot(pair_thermal, pair_flicker)
    total = math.sqrt(sin_thermal**2 + pair**2 + resistor**2)
    return {
        "scale": 1e6,
        "v(onoise_total)": total,
        f"v(onoise_total.{SIN})": sin_thermal,
        f"v(onoise_total.{SIN}.id)": sin_thermal,
        f"v(onoise_total.{SIN}.1overf)": 0.0,
        f"v(onoise_total.{PAIR})": pair,
        f"v(onoise_total.{PAIR}.id)": pair_thermal,
        f"v(onoise_total.{PAIR}.1overf)": pair_flicker,
        "v(onoise_total_r.xdut.xint.x11.x0.rbody)": resistor,
        "v(onoise_total_r.xdut.xint.x11.x0.rbody_thermal)": resistor,
        "v(onoise_total_r.xdut.xint.x11.x0.rbody_1overf)": 0.0,
    }


# ----------------------------------------------------------------------------
# Input switch
# ----------------------------------------------------------------------------

def test_switch_in_extracted_core(tmp_path):
    directory = run_dir(tmp_path, EXTRACTED, sample_vectors())
    assert input_switch(directory) == ["xdut.xint.x7"]


def test_switch_in_schematic_core(tmp_path):
    directory = run_dir(tmp_path, SCHEMATIC, sample_vectors())
    assert input_switch(directory) == ["xdut.xint.xnet.xsin"]


def test_missing_core_fails(tmp_path):
    directory = run_dir(tmp_path, "* no cells\n", sample_vectors())
    with pytest.raises(ValueError):
        input_switch(directory)


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def test_parts_add_to_total(tmp_path):
    directory = run_dir(tmp_path, EXTRACTED, sample_vectors())
    vectors = read_ascii_raw(directory / "noise_parts.raw")
    split = parts(vectors, input_switch(directory))
    assert split["sin"] == pytest.approx(9e-12)
    assert split["flicker"] == pytest.approx(4e-12)
    assert split["white"] == pytest.approx(16e-12 + 1e-12)
    assert sum(split.values()) == pytest.approx(vectors["onoise_total"] ** 2)


def test_script_prints_parts(tmp_path):
    directory = run_dir(tmp_path, EXTRACTED, sample_vectors())
    result = subprocess.run([sys.executable, "-m", "meas.noise_parts", str(directory)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = {name.strip(): float(value) for name, value in
               (line.split("=") for line in result.stdout.splitlines())}
    assert printed["irn_folded_sin_pa"] == pytest.approx(3.0)
    assert printed["irn_folded_flicker_pa"] == pytest.approx(2.0)
    assert printed["irn_folded_white_pa"] == pytest.approx(math.sqrt(17.0), rel=1e-5)


def test_missing_raw_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    result = subprocess.run([sys.executable, "-m", "meas.noise_parts", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
