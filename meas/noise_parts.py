# ============================================================================
# noise_parts.py  White, Sin and 1/f parts of the folded noise
# ============================================================================

import argparse
import math
import os
import sys

RAW = "noise_parts.raw"
NETLISTS = ("cells.spice", "run.sp")
CORE_PATH = "xdut.xint"


# ---------------------------------------------------------------- raw file
def read_ascii_raw(path):
    names = []
    values = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    section = None
    for line in lines:
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "variables":
            fields = line.split()
            if len(fields) >= 2:
                names.append(fields[1])
        elif section == "values":
            fields = line.split()
            if fields:
                values.append(float(fields[-1]))
    if not names or len(values) < len(names):
        raise ValueError(f"{path}: {len(names)} variables and {len(values)} values")
    vectors = {}
    for name, value in zip(names, values):
        if "(" in name and name.endswith(")"):
            name = name[name.index("(") + 1:-1]
        vectors[name.lower()] = value
    return vectors


# ---------------------------------------------------------------- netlist
def read_subckts(paths):
    subckts = {}
    for path in paths:
        if not os.path.exists(path):
            continue
        joined = []
        with open(path) as handle:
            for line in handle:
                line = line.split("$")[0].rstrip().lower()
                if line.startswith("+") and joined:
                    joined[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    joined.append(line)
        current = None
        for line in joined:
            fields = line.split()
            if fields[0] == ".subckt":
                ports = [field for field in fields[2:] if "=" not in field]
                current = {"ports": ports, "lines": []}
                subckts.setdefault(fields[1], current)
            elif fields[0] == ".ends":
                current = None
            elif current is not None and fields[0].startswith("x"):
                current["lines"].append([field for field in fields if "=" not in field])
    return subckts


def transistors(subckts, name, path, nets):
    found = []
    for fields in subckts[name]["lines"]:
        instance, terminals, model = fields[0], fields[1:-1], fields[-1]
        mapped = [nets.get(net, f"{path}.{net}") for net in terminals]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            found += transistors(subckts, model, f"{path}.{instance}", inner)
        elif "fet" in model:
            found.append((f"{path}.{instance}", mapped))
    return found


def input_switch(run_dir):
    subckts = read_subckts([os.path.join(run_dir, name) for name in NETLISTS])
    if "integ_core" not in subckts:
        raise ValueError("no integ_core subcircuit in the run's netlists")
    ports = subckts["integ_core"]["ports"]
    nets = {port: port for port in ports}
    nets["x"] = "x"
    found = []
    for path, terminals in transistors(subckts, "integ_core", CORE_PATH, nets):
        if len(terminals) >= 3 and {terminals[0], terminals[2]} == {"in", "x"}:
            found.append(path)
    if not found:
        raise ValueError("no transistor joins in and x in integ_core")
    return found


# ---------------------------------------------------------------- parts
def parts(vectors, switch_paths):
    total = vectors["onoise_total"] ** 2
    flicker = 0.0
    sin = 0.0
    for name, value in vectors.items():
        if not name.startswith("onoise_total") or name == "onoise_total":
            continue
        if name.endswith(".1overf") or name.endswith("_1overf"):
            flicker += value ** 2
    for path in switch_paths:
        prefix = f"onoise_total.m.{path}."
        device = [name for name in vectors if name.startswith(prefix)]
        whole = [name for name in device if name.count(".") == prefix.count(".")]
        if len(whole) != 1:
            raise ValueError(f"no single noise total for {path}")
        sin += vectors[whole[0]] ** 2
        sin -= sum(vectors[name] ** 2 for name in device if name.endswith(".1overf"))
    white = total - flicker - sin
    if white < 0:
        raise ValueError("the 1/f and Sin parts exceed the total")
    return {"white": white, "sin": sin, "flicker": flicker}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.noise_parts",
        description="Split the folded noise of the noise bench into white, Sin and 1/f parts.")
    parser.add_argument("run_dir", help="folder of one run of the noise bench")
    args = parser.parse_args(argv)

    vectors = read_ascii_raw(os.path.join(args.run_dir, RAW))
    scale = vectors["scale"]
    split = parts(vectors, input_switch(args.run_dir))
    for part in ("white", "sin", "flicker"):
        print(f"irn_folded_{part}_pa = {scale * math.sqrt(split[part]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
