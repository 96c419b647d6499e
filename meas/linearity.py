# ============================================================================
# linearity.py  Best-fit linearity of the CDS current
# ============================================================================

import argparse
import sys

import numpy as np

from meas.cds import frame_currents, read_records

FULL_SCALE = 300e-12


def best_fit(i_in, i_out):
    i_in = np.asarray(i_in, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    if i_in.shape != i_out.shape or i_in.ndim != 1:
        raise ValueError("input and output currents must be matching 1-D sequences")
    if i_in.size < 3:
        raise ValueError(f"{i_in.size} levels, a linearity fit needs at least 3")
    if np.ptp(i_in) == 0:
        raise ValueError("every level has the same input current")
    design = np.column_stack([i_in, np.ones_like(i_in)])
    (slope, intercept), *_ = np.linalg.lstsq(design, i_out, rcond=None)
    return slope, intercept


def linearity(i_in, i_out, full_scale=FULL_SCALE):
    if not full_scale > 0:
        raise ValueError(f"full scale must be positive, got {full_scale}")
    slope, intercept = best_fit(i_in, i_out)
    deviation = np.asarray(i_out, dtype=float) - (slope * np.asarray(i_in, dtype=float) + intercept)
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "inl_pct": 100.0 * abs(deviation[worst]) / full_scale,
        "gain_err_pct": 100.0 * (slope - 1.0),
        "worst_level": worst,
        "slope": slope,
        "intercept": intercept,
    }


def log_linearity(path, c_f, gain, levels, full_scale=FULL_SCALE):
    records = read_records(path, expected=levels)
    i_in = np.array([record.i_in for record in records])
    return linearity(i_in, frame_currents(records, c_f, gain), full_scale)


def print_result(result):
    print(f"inl_pct = {result['inl_pct']:.4f}")
    print(f"gain_err_pct = {result['gain_err_pct']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.linearity",
        description="INL and gain error of the CDS current against the input current.")
    parser.add_argument("log", help="ngspice log holding one record line per level")
    parser.add_argument("--cf", type=float, required=True, help="feedback capacitance, F")
    parser.add_argument("--gain", type=float, required=True, help="post-amplifier gain")
    parser.add_argument("--levels", type=int, required=True, help="number of input levels")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE, help="full scale, A")
    args = parser.parse_args(argv)

    try:
        result = log_linearity(args.log, args.cf, args.gain, args.levels, args.full_scale)
    except ValueError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print_result(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
