#!/usr/bin/env python3
# ============================================================================
# netlist_spice.py  Yosys gate netlist to a kit-cell SPICE subcircuit
# ============================================================================

import argparse
import os
import re
import sys

PORTS = ("clk rst_n cf_sel gain_0 gain_1 test "
         "sin rst_int restore rst_post tst_en samp_i samp_f cf ga gb").split()
SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
CELL_PREFIX = "sky130_fd_sc_hd__"

TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
  | (?P<word>[A-Za-z_$][\w$]*)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\],;.=:{}])
""", re.VERBOSE)


SPICE_NAMES = {}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cell pin orders
# ----------------------------------------------------------------------------

def read_cell_pins(path):
    pins = {}
    logical = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:].strip()
            else:
                logical.append(line.strip())
    for line in logical:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return pins


# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"unexpected text: {text[position:position + 30]!r}")
        tokens.append((match.lastgroup, match.group()))
        position = match.end()
    return tokens


def net_name(token):
    kind, value = token
    if kind == "constant":
        raise NetlistError(f"constant {value} left in the netlist, tie it with a conb cell")
    if kind not in ("escaped", "word"):
        raise NetlistError(f"expected a net, found {value!r}")
    original = value.lstrip("\\")
    name = re.sub(r"[^\w]+", "_", original).rstrip("_").lower()
    if not name[:1].isalpha():
        name = "n" + name
    if SPICE_NAMES.setdefault(name, original) != original:
        raise NetlistError(f"{original} and {SPICE_NAMES[name]} both map to {name}")
    return name


def parse_netlist(text, top):
    tokens = tokenize(text)
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise NetlistError("unexpected end of netlist")
        token = tokens[index]
        index += 1
        if expected is not None and token[1] != expected:
            raise NetlistError(f"expected {expected!r}, found {token[1]!r}")
        return token

    def skip_statement():
        while take()[1] != ";":
            pass

    while index < len(tokens):
        if take()[1] != "module":
            continue
        name = net_name(take())
        if name != top:
            continue
        skip_statement()
        ports, instances = {}, []
        while True:
            token = take()
            keyword = token[1]
            if keyword == "endmodule":
                return ports, instances
            if keyword in ("input", "output", "inout"):
                port = take()
                if port[1] == "[":
                    raise NetlistError("vector port left in the netlist, run splitnets -ports")
                ports[net_name(port)] = keyword
                skip_statement()
            elif keyword == "wire":
                skip_statement()
            elif keyword == "assign":
                raise NetlistError("assign left in the netlist, buffer it with insbuf")
            else:
                instances.append(parse_instance(token, take, net_name))
    raise NetlistError(f"module {top} not found")


def parse_instance(cell_token, take, name_of):
    cell = cell_token[1]
    instance = name_of(take())
    take("(")
    pins = {}
    while True:
        token = take()
        if token[1] == ")":
            break
        if token[1] == ",":
            continue
        if token[1] != ".":
            raise NetlistError(f"{instance}: positional connections are not supported")
        pin = take()[1]
        take("(")
        inner = take()
        if inner[1] == ")":
            continue
        pins[pin] = name_of(inner)
        take(")")
    take(";")
    return cell, instance, pins


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

def write_spice(ports, instances, cell_pins, source, handle):
    expected = set(PORTS)
    if set(ports) != expected:
        missing = sorted(expected - set(ports))
        extra = sorted(set(ports) - expected)
        raise NetlistError(f"port mismatch, missing {missing}, unexpected {extra}")
    outputs = {p for p, d in ports.items() if d == "output"}

    lines = [
        "* " + "=" * 76,
        "* sequencer.spice  Generated by scripts/netlist_spice.py, do not edit",
        "* " + "=" * 76,
        f"* source {source}",
        "",
        ".subckt sequencer " + " ".join(PORTS) + " vpwr vgnd",
    ]

    driven = set()
    for cell, instance, pins in instances:
        if not cell.startswith(CELL_PREFIX) or cell not in cell_pins:
            raise NetlistError(f"{instance}: {cell} is not a kit cell")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            elif pin in ("X", "Y", "Q", "Q_N", "HI", "LO"):
                nodes.append(f"unused_{instance}_{pin.lower()}")
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        for pin in ("X", "Y", "Q", "Q_N", "HI", "LO"):
            if pin in pins:
                driven.add(pins[pin])
        unknown = set(pins) - set(cell_pins[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(unknown)}")
        lines.append(f"x{instance} " + " ".join(nodes) + f" {cell}")

    undriven = sorted(outputs - driven)
    if undriven:
        raise NetlistError(f"outputs without a driver: {undriven}")

    lines += [".ends sequencer", ""]
    handle.write("\n".join(lines))
    return len(instances)


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description="Write the sequencer gate netlist as SPICE.")
    parser.add_argument("netlist")
    parser.add_argument("spice")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--cells", default=os.path.join(
        pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    try:
        cell_pins = read_cell_pins(args.cells)
        with open(args.netlist) as handle:
            ports, instances = parse_netlist(handle.read(), args.top)
        temporary = args.spice + ".tmp"
        with open(temporary, "w") as handle:
            count = write_spice(ports, instances, cell_pins, args.netlist, handle)
        os.replace(temporary, args.spice)
    except (OSError, NetlistError) as error:
        sys.exit(f"netlist_spice: {error}")
    print(f"netlist_spice: {count} cells written to {args.spice}")


if __name__ == "__main__":
    main()
