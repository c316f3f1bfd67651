#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_stress.py  device voltage checks for the stress bench
# ------------------------------------------------------------------------------
"""Flatten a SPICE top below one instance and write ngspice control lines that
take, for every rated kit device, the largest voltage across each terminal pair
over the run, as a share of its rating."""

import argparse
import re
import sys
from pathlib import Path

RATINGS = {
    "sg13_hv_nmos": 3.3,
    "sg13_hv_pmos": 3.3,
    "sg13_lv_nmos": 1.65,
    "sg13_lv_pmos": 1.65,
    "cap_cmim": 15.0,
}
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


def logical_lines(path, root):
    """Lines of a file with continuations joined and includes expanded."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    out = []
    for line in lines:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            out.extend(logical_lines(root / target, root))
        else:
            out.append(line)
    return out


def read_subckts(files, root):
    """Subcircuit name -> (ports, body lines)."""
    subckts = {}
    current = None
    for path in files:
        for line in logical_lines(path, root):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if current:
                    raise NetlistError(f"nested .subckt {words[1]}")
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = (words[1].lower(), ports, [])
            elif key == ".ends":
                if not current:
                    raise NetlistError(".ends with no .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current:
                current[2].append(line)
    if current:
        raise NetlistError(f"no .ends for {current[0]}")
    return subckts


def instance_parts(line):
    """Nodes and subcircuit name of an X line."""
    words = [w for w in re.split(r"\s+", line) if w]
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise NetlistError(f"instance with no nodes: {line}")
    return words[0].lower(), [w.lower() for w in plain[:-1]], plain[-1].lower()


def flatten(subckts, name, prefix, nets, devices, unrated):
    if name not in subckts:
        raise NetlistError(f"unknown subcircuit {name}")
    ports, body = subckts[name]
    if len(nets) != len(ports):
        raise NetlistError(f"{prefix}: {len(nets)} nodes for {len(ports)} ports of {name}")
    local = dict(zip(ports, nets))

    def net(node):
        if node in GROUND:
            return "0"
        return local.get(node, f"{prefix}.{node}")

    for line in body:
        first = line[0].lower()
        if first == ".":
            continue
        if first != "x":
            unrated.add(line.split()[0].lower()[0] + " element")
            continue
        inst, nodes, sub = instance_parts(line)
        path = f"{prefix}.{inst}"
        if sub in RATINGS:
            if len(nodes) != len(TERMINALS[sub]):
                raise NetlistError(f"{path}: {sub} needs {len(TERMINALS[sub])} nodes")
            devices.append((path, sub, [net(n) for n in nodes]))
        elif sub in subckts:
            flatten(subckts, sub, path, [net(n) for n in nodes], devices, unrated)
        else:
            unrated.add(sub)


def probe(node):
    return "0" if node == "0" else f"v({node})"


def control_lines(devices, unrated, top, instance):
    pairs = []
    for path, kind, nodes in devices:
        names = TERMINALS[kind]
        seen = set()
        for i in range(len(nodes)):
            for j in range(i + 1, len(nodes)):
                key = frozenset((nodes[i], nodes[j]))
                if len(key) < 2 or key in seen:
                    continue
                seen.add(key)
                pairs.append((path, f"{names[i]}-{names[j]}", nodes[i], nodes[j], RATINGS[kind]))
    if not pairs:
        raise NetlistError("no rated device found")
    out = [
        "* ------------------------------------------------------------------------------",
        "* stress_pairs.spice  device voltages against ratings",
        "* ------------------------------------------------------------------------------",
        f"* Generated by tools/gen_stress.py from {top}, instance {instance}; do not edit.",
        f"* {len(devices)} rated devices, {len(pairs)} terminal pairs.",
        "* Not rated here (no rating given): " + (", ".join(sorted(unrated)) or "none") + ".",
        "",
        ".control",
        f"let stress_pct = vector({len(pairs)})",
    ]
    for k, (_, _, a, b, rating) in enumerate(pairs):
        out.append(f"let stress_pct[{k}] = vecmax(abs({probe(a)} - {probe(b)})) / {rating} * 100")
    out.append("let peak_pct_of_rating = vecmax(stress_pct)")
    for k, (path, pair, _, _, _) in enumerate(pairs):
        out.append(f"if stress_pct[{k}] = peak_pct_of_rating")
        out.append(f"  echo \"worst device: {path} {pair}\"")
        out.append("end")
    out.append(".endc")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root for .include paths")
    parser.add_argument("--top", required=True, help="file holding the top subcircuit")
    parser.add_argument("--cell", required=True, help="top subcircuit name")
    parser.add_argument("--instance", required=True, help="deck instance, e.g. xdut")
    parser.add_argument("--nets", required=True, help="deck nets for the top ports, in order")
    parser.add_argument("--leaves", nargs="*", default=[], help="files of leaf subcircuits")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        files = [root / args.top] + [root / f for f in args.leaves]
        subckts = read_subckts(files, root)
        devices, unrated = [], set()
        nets = [n.lower() if n.lower() not in GROUND else "0" for n in args.nets.split()]
        flatten(subckts, args.cell.lower(), args.instance.lower(), nets, devices, unrated)
        text = control_lines(devices, unrated, args.top, args.instance)
    except NetlistError as error:
        print(f"gen_stress: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
