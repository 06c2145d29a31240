"""Merge the parallel fingers of Magic's flat extraction into one instance each with m=."""

import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
EXCHANGE = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number_, line))
    return lines


def parse_instance(words, where):
    """Split an X line into name, nodes, model and its parameters in their order."""
    positional = [word for word in words[1:] if "=" not in word]
    pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
    if len(positional) < 2 or words.index(positional[-1]) != len(positional):
        raise NetlistError(f"{where}: no model after the nodes")
    params = {}
    for key, value in pairs:
        if not key or not value:
            raise NetlistError(f"{where}: '{key}={value}' has no name or value")
        number(value, where)
        params[key.lower()] = value
    return words[0], positional[:-1], positional[-1], params


def device_kind(model, nodes, where):
    name = model.lower()
    if "fet" in name:
        if len(nodes) != 4:
            raise NetlistError(f"{where}: a MOSFET needs four nodes, {model} has {len(nodes)}")
        return "mos"
    if "cap_mim" in name:
        if len(nodes) != 2:
            raise NetlistError(f"{where}: a MIM capacitor needs two nodes, {model} has {len(nodes)}")
        return "mim"
    return None


def group_key(kind, nodes, model, params, where):
    """Key of the group a finger joins, and whether its drain and source must be exchanged."""
    fixed = tuple(sorted((key, number(value, where)) for key, value in params.items()
                         if key not in JUNCTION and key != "m"))
    if kind == "mim":
        return (model, tuple(nodes), fixed), False
    drain, gate, source, body = nodes
    exchanged = source < drain
    ends = (source, drain) if exchanged else (drain, source)
    return (model, gate, body, ends, fixed), exchanged


def format_value(value):
    return f"{value:.10g}"


def merge(text, ports=None):
    """Return the merged netlist and the instance counts before and after."""
    out = []
    groups = {}
    devices = 0
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                if len(words) < 2 or sorted(words[2:]) != sorted(ports):
                    raise NetlistError(f"{where}: ports {' '.join(words[2:])} are not the schematic's "
                                       f"{' '.join(ports)}")
                line = " ".join(words[:2] + list(ports))
            out.append(line)
            continue
        if head in (".ends", ".end"):
            out.append(line)
            continue
        if head[0] in "cr":
            if len(words) < 4 or (len(words) > 4 and not words[4].startswith("$")):
                raise NetlistError(f"{where}: can't read '{line}'")
            number(words[3], where)
            out.append(line)
            continue
        if head[0] != "x":
            raise NetlistError(f"{where}: can't read '{line}'")

        name, nodes, model, params = parse_instance(words, where)
        kind = device_kind(model, nodes, where)
        if kind is None:
            out.append(line)
            continue
        devices += 1
        key, exchanged = group_key(kind, nodes, model, params, where)
        count = number(params.get("m", "1"), where)
        if count <= 0 or count != int(count):
            raise NetlistError(f"{where}: m={params['m']} is not a whole count")
        sums = {}
        for key_ in JUNCTION:
            if key_ in params:
                target = EXCHANGE[key_] if exchanged else key_
                sums[target] = number(params[key_], where) * count
        if key not in groups:
            ordered = [nodes[2], nodes[1], nodes[0], nodes[3]] if exchanged else list(nodes)
            groups[key] = {"name": name, "nodes": ordered, "model": model, "params": params,
                           "count": 0, "sums": {key_: 0.0 for key_ in sums}, "slot": len(out)}
            out.append(None)
        group = groups[key]
        if set(sums) != set(group["sums"]):
            raise NetlistError(f"{where}: {name} gives {sorted(sums)} where its group has {sorted(group['sums'])}")
        group["count"] += int(count)
        for key_, value in sums.items():
            group["sums"][key_] += value

    if devices == 0:
        raise NetlistError("no MOSFET or MIM capacitor in the netlist")

    for group in groups.values():
        words = [group["name"], *group["nodes"], group["model"]]
        for key, value in group["params"].items():
            if key in JUNCTION:
                value = format_value(group["sums"][key] / group["count"])
            if key != "m":
                words.append(f"{key}={value}")
        words.append(f"m={group['count']}")
        out[group["slot"]] = " ".join(words)
    return out, devices, len(groups)


def schematic_ports(path, cell):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise NetlistError(f"{path} has no .subckt {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flat", type=Path, help="Magic's flat netlist")
    parser.add_argument("merged", type=Path, help="netlist to write")
    parser.add_argument("--schematic", type=Path, help="schematic netlist whose port order is kept")
    parser.add_argument("--cell", default="vco")
    args = parser.parse_args(argv)
    try:
        if not args.flat.is_file():
            raise NetlistError(f"{args.flat} is missing")
        ports = schematic_ports(args.schematic, args.cell) if args.schematic else None
        lines, before, after = merge(args.flat.read_text(), ports)
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    # Magic's own title comment gives way to ours
    if lines and lines[0].startswith("*"):
        lines = lines[1:]
    header = f"* {args.cell}, generated by layout/merge_fingers.py from {args.flat}"
    args.merged.write_text("\n".join([header, *lines]) + "\n")
    print(f"merge_fingers: {before} MOSFET and MIM instances merged into {after} in {args.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
