# ============================================================================
# modes.py  Linearity of one gain and C_F mode
# ============================================================================

import math
import os
import sys

from meas.cds import RecordError, read_log
from meas.linearity import log_linearity, print_result

# full scale of total input current by (cf_sel, gain)
FULL_SCALE = {
    (0, 1):  300e-12,
    (0, 5):  110e-12,
    (0, 10): 55e-12,
    (1, 1):  3e-9,
    (1, 5):  1.1e-9,
    (1, 10): 550e-12,
}
NOMINAL_CF = {0: 100e-15, 1: 1e-12}
LEVELS = 5

# C_F at a corner lies within 14% of its design value, so a printed C_F
# further off than this means a wrong unit count or a failed measurement.
CF_TOLERANCE = 0.3


def mode_from_environment(environ):
    mode = []
    for name in ("SIGNOFF_CF_SEL", "SIGNOFF_GAIN"):
        text = environ.get(name)
        if text is None:
            seen = ", ".join(sorted(key for key in environ if key.startswith("SIGNOFF_"))) or "none"
            raise ValueError(f"{name} is not set (SIGNOFF variables seen: {seen})")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is {text!r}, not a number") from None
        if not math.isfinite(value) or value != round(value):
            raise ValueError(f"{name} is {text!r}, not a whole number")
        mode.append(int(value))
    cf_sel, gain = mode
    if (cf_sel, gain) not in FULL_SCALE:
        raise ValueError(f"no mode with cf_sel {cf_sel} and gain {gain}")
    return cf_sel, gain


def read_figure(path, name):
    text = read_log(path)

    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        left, equals, right = line.partition("=")
        if not equals or left.strip() != name:
            continue
        try:
            value = float(right)
        except ValueError:
            raise RecordError(path, f"{name} is not a number: {right.strip()}", number) from None
        if not math.isfinite(value):
            raise RecordError(path, f"{name} is {right.strip()}", number)
        values.append(value)

    if len(values) != 1:
        raise RecordError(path, f"{len(values)} lines give {name}, expected 1")
    return values[0]


def mode_linearity(path, environ):
    cf_sel, gain = mode_from_environment(environ)
    full_scale = FULL_SCALE[cf_sel, gain]

    printed = 1e-12 * read_figure(path, "fullscale_pa")
    if not math.isclose(printed, full_scale, rel_tol=1e-6):
        raise RecordError(path, f"the deck ran a full scale of {printed:g} A, "
                                f"the mode's is {full_scale:g} A")

    c_f = 1e-15 * read_figure(path, "cf_ff")
    nominal = NOMINAL_CF[cf_sel]
    if not abs(c_f / nominal - 1) <= CF_TOLERANCE:
        raise RecordError(path, f"C_F of {c_f:g} F is not within {100 * CF_TOLERANCE:.0f}% "
                                f"of the mode's {nominal:g} F")

    return log_linearity(path, c_f, gain, LEVELS, full_scale)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m meas.modes LOG, with SIGNOFF_CF_SEL and SIGNOFF_GAIN set",
              file=sys.stderr)
        return 2

    try:
        result = mode_linearity(argv[0], os.environ)
    except ValueError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1

    print_result(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
