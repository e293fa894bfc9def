"""Merge the fingers of Magic's flat extraction into one device each.

Magic writes every finger as a device of its own. Fingers in parallel (same
gate, bulk, model and length, drain and source on the same two nets in either
order) become one device with w summed and nf the finger count, so that its
mismatch is drawn once from its whole area. Junction areas and perimeters are
summed per terminal, taking a finger drawn the other way round into account.
Shorted dummies (drain, gate and source on one net) are dropped. Every other
element, and every capacitor, is kept as it is.
"""

import argparse
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with their continuations joined, comments (Magic marks unlabelled
    nets with an inline '$ **FLOATING') and blanks left out."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None


def parse_device(number_, line):
    """A subcircuit call: name, nets, model and parameters."""
    fields = line.split()
    params = {}
    while fields and "=" in fields[-1]:
        key, _, value = fields.pop().partition("=")
        if not key or not value:
            raise NetlistError(f"line {number_}: bad parameter in '{line}'")
        params[key.lower()] = value
    if len(fields) < 4:
        raise NetlistError(f"line {number_}: too few fields in '{line}'")
    return {"name": fields[0], "nets": fields[1:-1], "model": fields[-1], "params": params, "line": line, "number": number_}


def read(text, cell):
    """The subcircuit's ports, its transistors and every other element line."""
    ports, transistors, others, inside, done = None, [], [], False, False
    for number_, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if inside or done:
                raise NetlistError(f"line {number_}: a second subcircuit")
            ports, inside = line.split()[2:], True
        elif word == ".ends":
            if not inside:
                raise NetlistError(f"line {number_}: .ends outside a subcircuit")
            inside, done = False, True
        elif not inside:
            raise NetlistError(f"line {number_}: '{line}' outside the subcircuit")
        elif word.startswith("x"):
            device = parse_device(number_, line)
            if MOS.match(device["model"]):
                if len(device["nets"]) != 4:
                    raise NetlistError(f"line {number_}: a transistor needs four nets: '{line}'")
                for key in ("w", "l") + JUNCTIONS:
                    if key not in device["params"]:
                        raise NetlistError(f"line {number_}: transistor without {key}: '{line}'")
                    device["params"][key] = number(device["params"][key], f"line {number_}")
                if float(device["params"].get("m", 1)) != 1:
                    raise NetlistError(f"line {number_}: a transistor with m: '{line}'")
                transistors.append(device)
            else:
                others.append(line)
        elif word.startswith("c"):
            fields = line.split()
            if len(fields) != 4 or not re.fullmatch(r"[-+0-9.eE]+[fpnu]?", fields[3]):
                raise NetlistError(f"line {number_}: bad capacitor '{line}'")
            others.append(line)
        else:
            raise NetlistError(f"line {number_}: unexpected '{line}'")
    if ports is None or inside:
        raise NetlistError(f"no complete subcircuit for {cell}")
    return ports, transistors, others


def merge(transistors):
    """One device for each set of parallel fingers, shorted dummies dropped."""
    groups = {}
    for device in transistors:
        drain, gate, source, bulk = device["nets"]
        if drain == gate == source:
            continue
        key = (device["model"], round(device["params"]["l"], 6), gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": device["name"], "nets": device["nets"], "model": device["model"],
                           "w": 0.0, "l": device["params"]["l"], "nf": 0, **{k: 0.0 for k in JUNCTIONS}}
        group = groups[key]
        nf = int(number(device["params"].get("nf", "1"), f"line {device['number']}"))
        group["w"] += device["params"]["w"]
        group["nf"] += nf
        turned = drain != group["nets"][0]
        for key_ in JUNCTIONS:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key_] if turned else key_
            group[other] += device["params"][key_]
    return list(groups.values())


def write(cell, ports, merged, others, source):
    lines = [f"* {cell}, extracted by Magic with fingers merged; generated by tools/merge_fingers.py from {source}",
             f".subckt {cell} {' '.join(ports)}"]
    for device in merged:
        values = " ".join(f"{key}={device[key]:.6g}" for key in ("w", "l", "nf") + JUNCTIONS)
        lines.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {values}")
    lines += others
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def schematic_ports(path, cell):
    for _, line in logical_lines(open(path).read()):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return fields[2:]
    raise NetlistError(f"{path} has no .subckt {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic's flat ext2spice netlist")
    parser.add_argument("--cell", required=True, help="subcircuit name to write")
    parser.add_argument("--schematic", required=True, help="file with the cell's .subckt, for the port order")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(argv)
    try:
        ports, transistors, others = read(open(options.netlist).read(), options.cell)
        order = schematic_ports(options.schematic, options.cell)
        if sorted(ports) != sorted(order):
            raise NetlistError(f"ports {' '.join(ports)} are not the schematic's {' '.join(order)}")
        merged = merge(transistors)
        text = write(options.cell, order, merged, others, options.netlist)
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {len(transistors)} fingers into {len(merged)} devices, {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
