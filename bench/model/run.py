# ============================================================================
# run.py  Model fit from block decks, and its check against transistors
# ============================================================================
"""Fits the channel model at one corner and compares its reading of a
+200 pA step with the transistors'. Run by signoff as the model bench."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from meas.model_fit import (FitError, cds_current, figure, fit_loop,  # noqa: E402
                            ramp_lag, read_figures, read_waves, slope, value_at)

DECKS = {
    "integ": ROOT / "bench/model/integ.sp",
    "leak":  ROOT / "bench/model/leak.sp",
    "post":  ROOT / "bench/model/post.sp",
    "swing": ROOT / "bench/model/swing.sp",
    "noise": ROOT / "bench/noise.sp",
    "step":  ROOT / "bench/model/step.sp",
}
MODEL_SOURCES = [ROOT / "model/step_tb.sv", ROOT / "model/bilclamp_channel.sv"]

# bench conditions shared by the decks
V_CMD    = 0.3
V_BATH   = 0.5
R_ELEC   = 10e9
T0       = 1e-6
FRAME    = 50e-6
STEP     = 200e-12
PARALLEL = 3


class RunError(RuntimeError):
    """A simulation that failed or left no result."""


# ---------------------------------------------------------------- simulations
def run_deck(name, workdir):
    """One deck behind the corner's header and netlist, in its own folder."""
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(
        f"* bilclamp model bench, {name} deck\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include {DECKS[name]}\n"
        ".end\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"{name} deck: ngspice exited with {result.returncode}")
    errors = [line for line in result.stdout.splitlines() if "Error" in line]
    if errors:
        raise RunError(f"{name} deck: {errors[0].strip()}")
    return folder, read_figures(result.stdout)


def run_model(workdir, params):
    """The model on the step in Icarus, with the bench's frame controls."""
    image = workdir / "step_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in MODEL_SOURCES],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}",
                             f"+step_us={1e6 * (T0 + 2 * FRAME):g}", f"+step_pa={1e12 * STEP:g}",
                             "+frames=3"],
                            text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (workdir / "model.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"model: vvp exited with {result.returncode}")
    samples = {"i": [], "f": []}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "sample" and words[1] in samples:
            samples[words[1]].append((float(words[2]) * 1e-6, float(words[3])))
    if len(samples["i"]) != 3 or len(samples["f"]) != 3:
        raise RunError("model: expected three V_i and three V_f samples")
    return samples


# ---------------------------------------------------------------- fits
def fit_integrator(folder, figures, i_leak):
    """Offset, pedestal, gains and loop settling from the integrator deck."""
    c_unit = figure(figures, "c_unit")
    time, (vint, pad, vcmd) = read_waves(folder / "integ.txt", 3)
    base, step, wide = T0 + FRAME, T0 + 2 * FRAME, T0 + 3 * FRAME

    # frame 1, no stimulus
    quiet = (time > base + 20e-6) & (time < base + 45e-6)
    v_offset = float(np.mean(pad[quiet] - vcmd[quiet]))
    standing = float(np.mean(V_BATH - pad[quiet])) / R_ELEC
    pedestal = value_at(time, vint, base + 2.45e-6) - value_at(time, vint, base + 1.995e-6)
    i_zero = -cds_current(c_unit, value_at(time, vint, base + 12e-6),
                          value_at(time, vint, base + 49e-6), 37e-6)

    # frame 2, 150 pA from 15 us, less frame 1
    delta = vint - np.interp(time - FRAME, time, vint)
    gain_100f, tau = fit_loop(time, delta, step + 15e-6, 150e-12, c_unit, step + 48e-6)

    # frame 3 at 1 pF, 150 pA then 1 nA from 10 us
    before = slope(time, vint, wide + 4.5e-6, wide + 9.5e-6)
    after = slope(time, vint, wide + 20e-6, wide + 48e-6)
    gain_1p = -(after - before) * 10 * c_unit / 850e-12

    return {"c_unit": c_unit, "v_offset": v_offset, "pedestal": pedestal,
            "i_offset": i_zero - standing - i_leak, "integ_gain_100f": gain_100f,
            "integ_gain_1p": gain_1p, "loop_tau": tau}


def fit_leak(figures, c_unit):
    """Leakage into the open pad over the CDS interval, positive into the pad."""
    return -cds_current(c_unit, figure(figures, "leak_vi"), figure(figures, "leak_vf"), 37e-6)


def fit_post(folder):
    """Stage gains, low-pass lag and output level from the readout deck."""
    time, (vint, vpost, vlpf, out, vmid) = read_waves(folder / "post.txt", 5)
    params = {}
    for frame, gain in enumerate((1, 5, 10)):
        start = frame * FRAME
        change = value_at(time, vint, start + 49e-6) - value_at(time, vint, start + 12e-6)
        params[f"post_gain_{gain}"] = -(value_at(time, vpost, start + 49e-6)
                                        - value_at(time, vpost, start + 12e-6)) / change
    follower = ((value_at(time, out, 49e-6) - value_at(time, out, 12e-6))
                / (value_at(time, vlpf, 49e-6) - value_at(time, vlpf, 12e-6)))
    params["follower_gain"] = follower
    params["follower_shift"] = value_at(time, out, 5e-6) - follower * value_at(time, vlpf, 5e-6)
    params["v_mid"] = value_at(time, vmid, 5e-6)
    params["lpf_tau"] = ramp_lag(time, vpost, vlpf, 30e-6)
    return params


# ---------------------------------------------------------------- readings
def step_transistors(figures, c_unit):
    """CDS current of the step read by the transistors, frame 2 less frame 1."""
    readings = [cds_current(c_unit, figure(figures, f"vi{k}"), figure(figures, f"vf{k}"),
                            figure(figures, f"tf{k}") - figure(figures, f"ti{k}"))
                for k in (1, 2)]
    return readings[1] - readings[0]


def step_model(samples, c_unit):
    """The same reading from the model's samples."""
    readings = [cds_current(c_unit, samples["i"][k][1], samples["f"][k][1],
                            samples["f"][k][0] - samples["i"][k][0])
                for k in (1, 2)]
    return readings[1] - readings[0]


def write_params(path, params, extra=()):
    lines = [f"{name:<16} {value:.6g}" for name, value in params.items()]
    path.write_text("\n".join(list(lines) + list(extra)) + "\n")


# ---------------------------------------------------------------- main
def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {name: pool.submit(run_deck, name, workdir) for name in DECKS}
        results = {name: job.result() for name, job in jobs.items()}

    c_unit = figure(results["integ"][1], "c_unit")
    i_leak = fit_leak(results["leak"][1], c_unit)
    params = {"v_cmd": V_CMD, "v_bath": V_BATH}
    params.update(fit_integrator(*results["integ"], i_leak))
    params["i_leak"] = i_leak
    params.update(fit_post(results["post"][0]))
    params["vint_min"] = figure(results["swing"][1], "vint_floor")
    params["vint_max"] = figure(results["swing"][1], "vint_ceiling")
    params["noise_rms"] = 1e-12 * figure(results["noise"][1], "irn_sampled_pa")
    write_params(workdir / "model_params.txt", params)

    # The transistors make no noise in a transient, so the model's reading of
    # the step is taken with its noise off.
    check = workdir / "model_params_step.txt"
    write_params(check, params, ["noise_rms        0"])
    samples = run_model(workdir, check)

    transistors = step_transistors(results["step"][1], figure(results["step"][1], "c_unit"))
    model = step_model(samples, c_unit)

    shown = [("c_unit_ff", 1e15 * params["c_unit"]), ("v_offset_mv", 1e3 * params["v_offset"]),
             ("pedestal_mv", 1e3 * params["pedestal"]), ("i_offset_pa", 1e12 * params["i_offset"]),
             ("i_leak_pa", 1e12 * params["i_leak"]), ("integ_gain_100f", params["integ_gain_100f"]),
             ("integ_gain_1p", params["integ_gain_1p"]), ("loop_tau_us", 1e6 * params["loop_tau"]),
             ("vint_min_v", params["vint_min"]), ("vint_max_v", params["vint_max"]),
             ("post_gain_1", params["post_gain_1"]), ("post_gain_5", params["post_gain_5"]),
             ("post_gain_10", params["post_gain_10"]), ("lpf_tau_us", 1e6 * params["lpf_tau"]),
             ("follower_gain", params["follower_gain"]), ("v_mid_v", params["v_mid"]),
             ("noise_pa", 1e12 * params["noise_rms"]),
             ("step_transistors_pa", 1e12 * transistors), ("step_model_pa", 1e12 * model),
             ("readback_err_pct", 100 * (model / STEP - 1)),
             ("err_pct", 100 * (model / transistors - 1))]
    for name, value in shown:
        if not np.isfinite(value):
            raise FitError(f"{name} is not finite")
        print(f"{name} = {value + 0.0:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, FitError, KeyError, OSError, subprocess.CalledProcessError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
