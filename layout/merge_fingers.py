import re
import sys
from collections import OrderedDict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


# PARSING
def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    number, unit = match.groups()
    return float(number) * UNITS.get(unit.lower(), 1.0)


def joined_lines(path):
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$", 1)[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def net(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def subckt_ports(path, cell):
    for line in joined_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SystemExit(f"no .subckt {cell} in {path}")


# MERGING
# Fingers that share all four nets, model, length and width become one device with their summed
# width, ng set to their number, and their drain and source areas and perimeters summed on each
# net. The kit's model passes given areas through unchanged and scales mismatch with the whole
# gate area, so the merged device keeps the fingers' currents, junctions and mismatch spread at
# one model evaluation.
def merge(flat_path, schematic_path, cell):
    ports = subckt_ports(schematic_path, cell)
    devices = OrderedDict()
    others = []
    flat_ports = None
    for line in joined_lines(flat_path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            flat_ports = [net(w) for w in words[2:]]
            continue
        if words[0].lower() == ".ends":
            continue
        if words[0][0] in "Xx" and len(words) > 5 and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
            drain, gate, source, body = (net(w) for w in words[1:5])
            params = dict(w.split("=", 1) for w in words[6:])
            if "ng" in params or "m" in params:
                raise SystemExit(f"finger already grouped: {line}")
            reference = (min(drain, source), max(drain, source))
            key = (reference, gate, body, words[5], params["l"], params["w"])
            if drain != reference[0]:
                drain, source = source, drain
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            group = devices.setdefault(key, {"count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            group["count"] += 1
            for name in ("ad", "as", "pd", "ps"):
                group[name] += value(params[name])
        elif words[0][0] in "Cc" and len(words) == 4:
            others.append(f"{words[0]} {net(words[1])} {net(words[2])} {words[3]}")
        elif words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes.pop()
            params = [w for w in words[1:] if "=" in w]
            others.append(" ".join([words[0]] + [net(w) for w in nodes] + [model] + params))
        else:
            raise SystemExit(f"unexpected line in {flat_path}: {line}")
    if flat_ports is None:
        raise SystemExit(f"no .subckt in {flat_path}")
    missing = set(ports) - set(flat_ports)
    if missing:
        raise SystemExit(f"ports not in the layout: {sorted(missing)}")
    return ports, devices, others


def write(out_path, cell, ports, devices, others):
    with open(out_path, "w") as out:
        out.write(f"* {cell}, extracted by Magic (capacitance only), fingers merged by "
                  "layout/merge_fingers.py; generated, not edited\n")
        out.write(f".subckt {cell} {' '.join(ports)}\n")
        for index, (key, group) in enumerate(devices.items()):
            (drain, source), gate, body, model, length, width = key
            count = group["count"]
            total = value(width) * count
            out.write(f"XM{index} {drain} {gate} {source} {body} {model} w={total:.6g} l={length} "
                      f"ng={count} ad={group['ad']:.6g} as={group['as']:.6g} "
                      f"pd={group['pd']:.6g} ps={group['ps']:.6g}\n")
        for line in others:
            out.write(line + "\n")
        out.write(".ends\n")


# MAIN
def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 layout/merge_fingers.py FLAT.spice SCHEMATIC.spice OUT.spice")
    flat_path, schematic_path, out_path = sys.argv[1:]
    cell = "wavstep_int1"
    ports, devices, others = merge(flat_path, schematic_path, cell)
    fingers = sum(group["count"] for group in devices.values())
    write(out_path, cell, ports, devices, others)
    print(f"{fingers} fingers merged into {len(devices)} devices")


if __name__ == "__main__":
    main()
