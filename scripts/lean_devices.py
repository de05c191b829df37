#!/usr/bin/env python3
"""Lean copies of the kit's FET subcircuits, holding only the size bins that the given netlists use,
and copies of those netlists that call them.

Each kit FET subcircuit carries every size bin (48 for nfet_01v8), and an expanded instance keeps about
770 KB of cards that ngspice then drops, so a whole-macro run held 2.06 GB. A copy with the kit's own text
for the bins in use is picked the same way by ngspice and gives the same output (simulation-cost note)."""
import argparse
import re
import sys
from pathlib import Path

PREFIX = "sky130_fd_pr__"
DEVICE = re.compile(rf"\b({PREFIX}[np]fet_\w+)\b", re.I)
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(u|)$", re.I)


def lean_name(device, prefix="lean_"):
    return prefix + device[len(PREFIX):]


def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def size(value, name, line):
    """A W or L as written by xschem (0.84) or by the kit's cell netlists (840000u), in um."""
    found = NUMBER.match(value)
    if not found:
        raise SystemExit(f"lean_devices: cannot read {name}={value} in: {line.strip()}")
    number = float(found[1])
    return number * 1e-6 if found[2] else number


def device_sizes(text):
    """For every device that a netlist calls, its instances' sizes in um, each as (W, L) and per finger."""
    sizes = {}
    for line in logical_lines(text):
        if not line[:1].lower() == "x":
            continue
        device = DEVICE.search(line)
        if not device:
            continue
        params = dict((key.lower(), value) for key, value in re.findall(r"\b(\w+)\s*=\s*('[^']*'|\S+)", line))
        if "w" not in params or "l" not in params:
            raise SystemExit(f"lean_devices: no W or L in: {line.strip()}")
        width, length = size(params["w"], "W", line), size(params["l"], "L", line)
        fingers = int(params.get("nf", "1")) if params.get("nf", "1").isdigit() else 1
        sizes.setdefault(device[1].lower(), set()).add(((width, length), (width / fingers, length)))
    return sizes


def bound(card, key):
    return float(re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", " ".join(card))[1])


def lean_copy(models, device, sizes, prefix="lean_"):
    """The kit's subcircuit text for one device, renamed, with only the bins that hold a size in use."""
    start = next((index for index, line in enumerate(models) if re.match(rf"\.subckt\s+{device}\s", line, re.I)), None)
    if start is None:
        raise SystemExit(f"lean_devices: {device} is not in the model file")
    end = next(index for index in range(start, len(models)) if models[index].startswith(".ends"))
    head, bins, current = [], [], None
    for line in models[start:end]:
        if line.startswith(".model"):
            current = [line]
            bins.append(current)
        elif current is not None and (line.startswith("+") or line.startswith("*") or not line.strip()):
            current.append(line)
        else:
            current = None
            head.append(line)

    # Limits are taken as closed, so a size on a bin edge keeps both neighbours and ngspice still picks.
    def holds(card, width, length):
        return (bound(card, "lmin") * (1 - 1e-9) <= length * 1e-6 <= bound(card, "lmax") * (1 + 1e-9) and
                bound(card, "wmin") * (1 - 1e-9) <= width * 1e-6 <= bound(card, "wmax") * (1 + 1e-9))

    kept = [card for card in bins if any(holds(card, *size) for instance in sizes for size in instance)]
    missing = [instance[0] for instance in sizes if not any(holds(card, *size) for card in bins for size in instance)]
    if missing:
        raise SystemExit(f"lean_devices: no bin of {device} holds W, L = {sorted(missing)}")
    # The bins' model name takes the prefix too: with one model name in several subcircuits, ngspice
    # crashed when a deck's control block reset the circuit (pm bench at tt).
    model = re.search(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", "\n".join(head), re.M)[1]
    rename = re.compile(rf"(?<![\w.]){model}(?=[.\s]|$)")
    head[0] = re.sub(device, lean_name(device, prefix), head[0], count=1, flags=re.I)
    body = head + [line for card in kept for line in card] + [models[end]]
    return [rename.sub(prefix + model, line) if not line.startswith("*") else line for line in body]


def merge_parallel(text):
    """One instance with mult=N m=N for N identical devices on the same nodes (the ramp's mirror units).

    ngspice multiplies every current, charge and resistance of the instance by m, and the kit divides the
    mismatch draw by sqrt(mult), so the copy gives the same figures without mismatch and the same spread
    with it, at a fraction of the device evaluations."""
    lines, seen, order = logical_lines(text), {}, []
    for line in lines:
        name, _, rest = line.partition(" ")
        if line[:1].lower() == "x" and re.search(r"\bmult=1 m=1\s*$", rest):
            if rest in seen:
                seen[rest][1] += 1
                continue
            seen[rest] = [name, 1]
            order.append(rest)
        else:
            order.append(line)
    out = []
    for entry in order:
        if entry in seen:
            name, count = seen[entry]
            out.append(f"{name} " + re.sub(r"\bmult=1 m=1(\s*)$", rf"mult={count} m={count}\1", entry))
        else:
            out.append(entry)
    return "\n".join(out)


def merge_extracted(text):
    """One instance with mult=N m=N for the N devices of an extracted netlist that share gate, bulk, the
    pair of diffusion nodes, W and L (the drawn core's fingers and mirror units).

    Each diffusion node keeps the sum of the areas and perimeters that the extraction gave it, shared out
    evenly over the N devices, so the junctions are the same as device by device; the mismatch follows
    merge_parallel."""
    groups, order = {}, []
    for line in logical_lines(text):
        found = re.match(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*[np]fet_\w+)\s+(.*)$", line, re.I)
        params = dict(re.findall(r"(\w+)=(\S+)", found[7])) if found else {}
        if not found or set(params) != {"ad", "pd", "as", "ps", "w", "l"}:
            order.append(line)
            continue
        name, drain, gate, source, bulk, device = found.groups()[:6]
        key = (device, gate, bulk, tuple(sorted((drain, source))), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "nodes": {node: [0.0, 0.0] for node in key[3]}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["nodes"][node][0] += float(params[area])
            group["nodes"][node][1] += float(params[perimeter])
    out = []
    for entry in order:
        if isinstance(entry, str):
            out.append(entry)
            continue
        device, gate, bulk, (first, second), width, length = entry
        group = groups[entry]
        count = group["count"]
        # A device with both diffusions on one node carries both sides' sums on it; halve them per side.
        share = 2 * count if first == second else count
        (ad, pd), (as_, ps) = ([value / share for value in group["nodes"][node]] for node in (first, second))
        out.append(f"{group['name']} {first} {gate} {second} {bulk} {device} ad={ad:.6g} pd={pd:.6g} as={as_:.6g} "
                   f"ps={ps:.6g} w={width} l={length} mult={count} m={count}")
    return "\n".join(out)


def lean_netlist(text, models, prefix, source, merge=False):
    """A netlist whose calls of the kit's FET subcircuits go to lean copies under prefix, with the
    copies appended. models holds the lines of the kit's model file, source names it."""
    sizes = device_sizes(text)
    for device in sizes:
        text = re.sub(rf"(?im)^([x+].*?\s){device}(?=\s|$)", lambda found: found[1] + lean_name(device, prefix), text)
    if merge:
        text = merge_parallel(text)
    copies = [line for device in sorted(sizes) for line in lean_copy(models, device, sizes[device], prefix)]
    return (text.rstrip("\n") + f"\n\n* Lean copies of the kit's FET subcircuits from {source}, written by "
            "scripts/lean_devices.py\n" + "\n".join(copies) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--models", required=True, help="the kit's models_fet.spice that the sign-off's header includes")
    parser.add_argument("--out", required=True, help="folder for the netlist copies")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--extracted", action="store_true",
                        help="the netlists are extractions: merge their parallel devices and name the copies *_extracted")
    args = parser.parse_args(argv)

    # Each netlist carries its own copies under its own prefix, so no two files define one name
    # with different bins, and the sign-off finds every subcircuit that a cell calls in its file.
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    models = Path(args.models).read_text().split("\n")
    for path in map(Path, args.netlists):
        if args.extracted:
            name = f"{path.stem}_extracted"
            text = merge_extracted(path.read_text())
            (out / f"{name}.spice").write_text(f"* {path.stem} as extracted ({path}), parallel devices merged\n"
                                              + lean_netlist(text, models, f"{name}__", args.models))
        else:
            (out / path.name).write_text(lean_netlist(path.read_text(), models, f"{path.stem}__", args.models, merge=True))


if __name__ == "__main__":
    main()
