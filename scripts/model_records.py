# ============================================================================
# model_records.py  Blocking events and full linearity on the channel model
# ============================================================================
"""Replays long records on the real-number model with each corner's fitted
parameters. `events` replays blocking events and `linearity` runs the full
sweeps of both C_F and every gain. Results go to OUT/NAME.txt, and each
frame's readings to OUT/NAME_CORNER_*.csv for the plots."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas.linearity import linearity  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/record_tb.sv", ROOT / "model/bilclamp_channel.sv", ROOT / "rtl/sequencer.sv"]
GAINS   = {0: 1, 1: 5, 2: 10}

# frame 0 starts at 4.5 us with the testbench's clock and rst_n
FIRST_FRAME = 4.5
FRAME       = 50.0

# ---------------------------------------------------------------- events
# Steps of the electrode current from a zero baseline. C_F = 1 pF and G = 10
# give 550 pA of full scale, the smallest that holds 350 pA with the
# electrode's standing current and a margin for the open-pore level.
EVENT_AMPLITUDES = (250.0, 300.0, 350.0)     # pA
EVENT_DURATIONS  = (2.0, 10.0, 50.0)         # ms
EVENT_GAP        = 3.0                       # ms of baseline before each event
EVENT_PHASE      = 17.0                      # us into a frame, as events fall anywhere
EVENT_CF_SEL     = 1
EVENT_GAIN       = 2
EVENT_SEED       = 1

# ---------------------------------------------------------------- linearity
# Full scale of each setting (cf_sel, gain code), channel architecture,
# section 5.2, with eleven stimulus levels over +/- full scale.
FULL_SCALES = {(0, 0): 300.0, (0, 1): 110.0, (0, 2): 55.0,
               (1, 0): 3000.0, (1, 1): 1100.0, (1, 2): 550.0}
LEVELS      = 11
INL_LIMIT   = 1.0        # % of full scale, the specification's linearity row
READ_LIMIT  = 10.0       # % of the event, the chain row's limit


class RecordError(RuntimeError):
    """A model run that failed or left no readings."""


# ---------------------------------------------------------------- model runs
def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not words[0].startswith("#"):
            params[words[0]] = float(words[1])
    if "c_unit" not in params:
        raise RecordError(f"{path}: no c_unit")
    return params


def compile_model(out):
    image = out / "record_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES], check=True)
    return image


def run_model(image, params_path, stimulus, stop_us, cf_sel, gain, seed, extra, folder, name):
    """One model run; returns frames as rows of t_i, V_i, t_f, V_f."""
    params = folder / f"{name}_params.txt"
    params.write_text(params_path.read_text() + "".join(f"{k} {v}\n" for k, v in extra.items()))
    stim = folder / f"{name}_stimulus.txt"
    stim.write_text("".join(f"{t:.4f} {i:.4f}\n" for t, i in stimulus))
    result = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}",
                             f"+stimulus={stim}", f"+stop_us={stop_us}", f"+cf_sel={cf_sel}",
                             f"+gain={gain}", f"+model_seed={seed}"],
                            text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RecordError(f"{name}: vvp exited with {result.returncode}")
    rows = [[float(w) for w in line.split()[1:]] for line in result.stdout.splitlines()
            if line.startswith("frame ")]
    if not rows:
        raise RecordError(f"{name}: no frames")
    return np.array(rows)


def currents(frames, c_f, gain):
    """CDS current of every frame in pA."""
    t_i, v_i, t_f, v_f = frames.T
    return 1e12 * c_f * (v_f - v_i) / (gain * (t_f - t_i) * 1e-6)


# ---------------------------------------------------------------- events
def event_stimulus():
    steps, events, now = [(0.0, 0.0)], [], FIRST_FRAME + 1000.0
    for amplitude in EVENT_AMPLITUDES:
        for duration in EVENT_DURATIONS:
            start = now + EVENT_GAP * 1000.0 + EVENT_PHASE
            stop = start + duration * 1000.0
            steps += [(start, amplitude), (stop, 0.0)]
            events.append((amplitude, duration, start, stop))
            now = stop - EVENT_PHASE
    return steps, events, now + EVENT_GAP * 1000.0


def analyse_event(frame_start, readings, amplitude, duration, start, stop):
    """Read amplitude, its error, dwell and baseline noise of one event."""
    before = (frame_start >= start - EVENT_GAP * 1000.0 + FRAME) & (frame_start + FRAME <= start)
    inside = (frame_start >= start) & (frame_start + FRAME <= stop)
    if before.sum() < 10 or inside.sum() < 10:
        raise RecordError(f"event {amplitude} pA, {duration} ms: too few frames")
    baseline = float(np.mean(readings[before]))
    level = float(np.mean(readings[inside])) - baseline
    around = (frame_start >= start - FRAME) & (frame_start <= stop + FRAME)
    dwell = FRAME * 1e-3 * int(np.sum(readings[around] - baseline > amplitude / 2))
    return {"read_pa": level, "err_pct": 100 * (level / amplitude - 1),
            "dwell_ms": dwell, "dwell_err_frames": (dwell - duration) / (FRAME * 1e-3),
            "noise_pa": float(np.std(readings[before], ddof=1))}


def events(args, image, out):
    steps, event_list, stop_us = event_stimulus()
    lines, misses = [], []
    header = (f"{'corner':<8} {'event_pa':>8} {'dwell_ms':>8} {'read_pa':>9} {'err_pct':>8} "
              f"{'read_dwell_ms':>13} {'noise_pa':>8}")
    lines.append(header)
    for corner in args.corners:
        params_path = args.fits / corner / "spec/model" / corner / "model_params.txt"
        params = read_params(params_path)
        frames = run_model(image, params_path, steps, stop_us, EVENT_CF_SEL, EVENT_GAIN, EVENT_SEED,
                           {"time_step": 2e-7}, out, f"events_{corner}")
        readings = currents(frames, 10 * params["c_unit"], GAINS[EVENT_GAIN])
        frame_start = frames[:, 0] - 10.0
        np.savetxt(out / f"events_{corner}_frames.csv", np.column_stack([frame_start, readings]),
                   delimiter=",", header="frame_start_us,icds_pa", fmt="%.4f")
        for amplitude, duration, start, stop in event_list:
            result = analyse_event(frame_start, readings, amplitude, duration, start, stop)
            lines.append(f"{corner:<8} {amplitude:8.0f} {duration:8.0f} {result['read_pa']:9.2f} "
                         f"{result['err_pct']:8.2f} {result['dwell_ms']:13.2f} {result['noise_pa']:8.2f}")
            if abs(result["err_pct"]) > READ_LIMIT or abs(result["dwell_err_frames"]) > 1:
                misses.append(f"{corner} {amplitude:.0f} pA {duration:.0f} ms")
    return lines, misses


# ---------------------------------------------------------------- linearity
def linearity_stimulus(full_scale):
    levels = np.linspace(-full_scale, full_scale, LEVELS)
    steps = [(0.0, float(levels[0]))]
    # each level holds two frames and the second is read; frames 0 to 2 restore
    first = 4
    for k, level in enumerate(levels):
        steps.append((FIRST_FRAME + (first + 2 * k) * FRAME, float(level)))
    read = [first + 2 * k + 1 for k in range(LEVELS)]
    stop = FIRST_FRAME + (first + 2 * LEVELS) * FRAME + 1.0
    return steps, levels, read, stop


def linearity_full(args, image, out):
    lines = [f"{'corner':<8} {'cf':>5} {'gain':>4} {'full_scale_pa':>13} {'inl_pct':>7} "
             f"{'gain_err_pct':>12} {'worst_pa':>8}"]
    misses = []
    for corner in args.corners:
        params_path = args.fits / corner / "spec/model" / corner / "model_params.txt"
        params = read_params(params_path)
        for (cf_sel, gain_code), full_scale in FULL_SCALES.items():
            steps, levels, read, stop = linearity_stimulus(full_scale)
            name = f"linearity_{corner}_cf{cf_sel}_g{GAINS[gain_code]}"
            frames = run_model(image, params_path, steps, stop, cf_sel, gain_code, 1,
                               {"noise_rms": 0.0}, out, name)
            frame_index = np.rint((frames[:, 0] - 10.0 - FIRST_FRAME) / FRAME).astype(int)
            picked = [np.flatnonzero(frame_index == k) for k in read]
            if any(p.size != 1 for p in picked):
                raise RecordError(f"{name}: a level has no reading")
            c_f = params["c_unit"] * (10 if cf_sel else 1)
            readings = currents(frames, c_f, GAINS[gain_code])[[p[0] for p in picked]]
            result = linearity(levels * 1e-12, readings * 1e-12, full_scale * 1e-12)
            np.savetxt(out / f"{name}.csv", np.column_stack([levels, readings]), delimiter=",",
                       header="level_pa,icds_pa", fmt="%.4f")
            lines.append(f"{corner:<8} {'1pF' if cf_sel else '100fF':>5} {GAINS[gain_code]:4d} "
                         f"{full_scale:13.0f} {result['inl_pct']:7.3f} {result['gain_err_pct']:12.3f} "
                         f"{levels[result['worst_level']]:8.0f}")
            if result["inl_pct"] > INL_LIMIT:
                misses.append(f"{corner} {'1 pF' if cf_sel else '100 fF'} G = {GAINS[gain_code]}")
    return lines, misses


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["events", "linearity"])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--fits", type=Path, default=ROOT / "build/model")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        image = compile_model(args.out)
        run = events if args.record == "events" else linearity_full
        lines, misses = run(args, image, args.out)
    except (RecordError, OSError, ValueError, subprocess.CalledProcessError) as problem:
        print(f"{args.record}: {problem}", file=sys.stderr)
        return 1
    lines.append(f"misses: {len(misses)}" + (" (" + ", ".join(misses) + ")" if misses else ""))
    name = "events" if args.record == "events" else "linearity_full"
    (args.out / f"{name}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
