# ============================================================================
# cds.py  CDS current from bench record lines
# ============================================================================

import math
from collections import namedtuple

import numpy as np

Record = namedtuple("Record", "frame i_in t_i v_i t_f v_f")

FIELDS = len(Record._fields)


class RecordError(ValueError):
    def __init__(self, path, message, line=None):
        self.path = path
        self.line = line
        where = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}")


def cds_current(v_i, v_f, c_f, gain, dt):
    v_i, v_f, dt = (np.asarray(value, dtype=float) for value in (v_i, v_f, dt))
    if not c_f > 0 or not gain > 0:
        raise ValueError(f"c_f and gain must be positive, got {c_f} and {gain}")
    if np.any(~(dt > 0)):
        raise ValueError("dt must be positive")
    current = c_f * (v_f - v_i) / (gain * dt)
    return current.item() if current.ndim == 0 else current


# ----------------------------------------------------------------------------
# Record lines
# ----------------------------------------------------------------------------

def parse_record(fields, path, line):
    if len(fields) != FIELDS + 1:
        raise RecordError(path, f"record has {len(fields) - 1} fields, expected {FIELDS}", line)
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise RecordError(path, f"record holds a field that is not a number: {' '.join(fields)}",
                          line) from None
    if not all(math.isfinite(value) for value in values):
        raise RecordError(path, f"record holds nan or inf: {' '.join(fields)}", line)
    frame = values[0]
    if frame != int(frame) or frame < 0:
        raise RecordError(path, f"frame {fields[1]} is not a frame number", line)
    record = Record(int(frame), *values[1:])
    if record.t_f <= record.t_i:
        raise RecordError(path, f"frame {record.frame}: t_f {record.t_f:g} s is not after "
                                f"t_i {record.t_i:g} s, samples swapped", line)
    return record


def read_log(path):
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise RecordError(path, f"cannot read log: {reason}") from None


def read_records(path, expected=None):
    text = read_log(path)

    records = []
    first_line = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "record":
            continue
        record = parse_record(fields, path, number)
        if record.frame in first_line:
            raise RecordError(path, f"frame {record.frame} recorded twice, first on line "
                                    f"{first_line[record.frame]}", number)
        first_line[record.frame] = number
        records.append(record)

    if not records:
        raise RecordError(path, "no record lines")
    if expected is not None and len(records) != expected:
        raise RecordError(path, f"{len(records)} records, expected {expected}")
    return records


def frame_currents(records, c_f, gain):
    if not records:
        raise ValueError("no records")
    v_i = np.array([record.v_i for record in records])
    v_f = np.array([record.v_f for record in records])
    dt = np.array([record.t_f - record.t_i for record in records])
    return cds_current(v_i, v_f, c_f, gain, dt)
