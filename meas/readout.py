# ============================================================================
# readout.py  Linearity of the readout bench at the deck's mode
# ============================================================================

import argparse
import math
import sys

import numpy as np

from meas.cds import RecordError, frame_currents, read_log, read_records
from meas.linearity import linearity, print_result

MODES = {1: 300e-12, 5: 110e-12, 10: 55e-12}


def read_mode(path):
    lines = read_log(path).splitlines()

    modes = [(number, line.split()) for number, line in enumerate(lines, start=1)
             if line.split()[:1] == ["mode"]]
    if len(modes) != 1:
        raise RecordError(path, f"{len(modes)} mode lines, expected one")
    number, fields = modes[0]
    if len(fields) != 4:
        raise RecordError(path, "mode line needs C_F, G and full scale", number)
    try:
        c_f, gain, full_scale = (float(field) for field in fields[1:])
    except ValueError:
        raise RecordError(path, f"mode line holds a field that is not a number: {' '.join(fields)}",
                          number) from None
    if not all(math.isfinite(value) and value > 0 for value in (c_f, gain, full_scale)):
        raise RecordError(path, f"mode line values must be positive: {' '.join(fields)}", number)
    if round(gain) not in MODES or abs(gain - round(gain)) > 1e-9:
        raise RecordError(path, f"G = {gain:g} is not a mode of the post amplifier", number)
    gain = int(round(gain))
    if not math.isclose(full_scale, MODES[gain], rel_tol=1e-6):
        raise RecordError(path, f"full scale {full_scale:g} A is not the {MODES[gain]:g} A "
                                f"of G = {gain}", number)
    return c_f, gain, full_scale


def readout_linearity(path, levels=7):
    c_f, gain, full_scale = read_mode(path)
    records = read_records(path, expected=levels)
    i_in = np.array([record.i_in for record in records])

    # The levels must span the mode's full scale evenly, or the figure would
    # be in percent of some other range.
    expected = np.linspace(-full_scale, full_scale, levels)
    if not np.allclose(np.sort(i_in), expected, rtol=0, atol=1e-6 * full_scale):
        raise RecordError(path, f"levels do not step evenly from -{full_scale:g} "
                                f"to +{full_scale:g} A")
    result = linearity(i_in, frame_currents(records, c_f, gain), full_scale)
    result["gain"] = gain
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.readout",
        description="INL and gain error of the readout bench's CDS readings.")
    parser.add_argument("log", help="ngspice log holding a mode line and one record per level")
    parser.add_argument("--levels", type=int, default=7, help="number of input levels")
    args = parser.parse_args(argv)

    try:
        result = readout_linearity(args.log, args.levels)
    except ValueError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    print_result(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
