"""Characterisation decks of the power-up model: regulated domains of bit cells with known threshold
steps, the transistor array beside them, and the cell noise at its balance point."""

import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np

from sacra import fit

ROOT = Path(__file__).resolve().parent.parent
CODES = {10: 45, 50: 9, 90: 5}                    # ramp code for each 10-90% time in us
ROWS = COLUMNS = 16
TROUBLE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|aborted|unable to open|undefined parameter|"
                     r"no such vector|cannot open|mismatched|singular matrix", re.I | re.M)
# ngspice evaluates the kit's BSIM4 devices on two threads unless told, and the sign-off runs eight
# benches at a time on eight cores, so every deck takes one (simulation-cost note).
ONE_THREAD = "set num_threads=1"
NOISE_LOW_HZ = 1e3                                # lowest frequency of the noise integral
# Largest time step of a power-up. At -40 C a 50 ns step moved the flips of the 50 us domain by a few
# millivolts, which is a fifth of a pull-up weight (design note: Model characterisation cost).
MAX_STEP = 20e-9


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


# KIT FILES

def header_at(header, temperature):
    """The corner's header with its temperature replaced. Process, supply and seed stay."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\s*\.temp\b", line, re.I)]
    if len(found) != 1:
        raise SimulationError(f"the corner's header has {len(found)} .temp lines, expected 1")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def model_files(header):
    return [Path(path) for path in re.findall(r'^\.include\s+"?([^"\s]+)"?', header, re.M | re.I)]


def joined(text):
    """SPICE text with its continuation lines joined."""
    return re.sub(r"\n\+", " ", text)


def subcircuit(name, texts):
    for text in texts:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
        if match:
            return match[0]
    raise SimulationError(f"no subcircuit {name} in the netlist or the kit's model files")


# BIT CELL

class Bitcell:
    """The bit cell as the netlist has it: one line a device, in the order of fit.DEVICES."""

    def __init__(self, netlist):
        body = joined(subcircuit("sacra_bitcell", [netlist]))
        lines = body.splitlines()
        self.ports = lines[0].split()[2:]
        self.devices = []
        self.others = []
        for line in lines[1:-1]:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            name = words[0].lower()
            if name[0] == "x" and name[2:] in fit.DEVICES:
                params = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line))
                self.devices.append({"name": name[2:], "line": line, "model": words[5],
                                     "width": float(params["w"]), "length": float(params["l"])})
            else:
                self.others.append(line)
        self.devices.sort(key=lambda device: fit.DEVICES.index(device["name"]))
        if [device["name"] for device in self.devices] != list(fit.DEVICES):
            raise SimulationError(f"bit cell devices {[device['name'] for device in self.devices]}, expected {list(fit.DEVICES)}")

    def device_table(self):
        """One line a device for the model: name, 1 for NMOS, width and length in um."""
        return "".join(f"{device['name']} {int('nfet' in device['model'])} {device['width']:g} {device['length']:g}\n"
                       for device in self.devices)


def steady_copy(definition, name, sizes):
    """A kit device subcircuit without its mismatch term, with a threshold shift parameter instead, and
    with only the size bins of sizes (width and length in um), which keeps its instances small."""
    text = joined("\n".join(line for line in definition.splitlines() if not line.lstrip().startswith("*")))
    draw = r"[+-]?\s*sw_mm_vth0_\w+\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\([^)]*\)\s*/\s*sqrt\([^)]*\)"
    text, count = re.subn(draw, "", text, flags=re.I)
    if count != 1 or re.search(r"agauss|gauss\(", text, re.I):
        raise SimulationError(f"{name}: found {count} mismatch terms to remove, expected exactly 1")
    text, count = re.subn(r"(delvto\s*=\s*\{)([^}]*)\}", r"\1\2 + shift}", text, flags=re.I)
    if count != 1:
        raise SimulationError(f"{name}: no delvto to shift")
    lines = text.splitlines()
    lines[0] = re.sub(r"^\.subckt\s+\S+", f".subckt {name}", lines[0], flags=re.I) + " shift=0"
    lines[-1] = f".ends {name}"

    def bound(card, key):
        return float(re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card, re.I)[1])

    kept = []
    for line in lines:
        if line.lower().startswith(".model"):
            inside = any(bound(line, "lmin") * (1 - 1e-9) <= length * 1e-6 <= bound(line, "lmax") * (1 + 1e-9) and
                         bound(line, "wmin") * (1 - 1e-9) <= width * 1e-6 <= bound(line, "wmax") * (1 + 1e-9)
                         for width, length in sizes)
            if not inside:
                continue
        kept.append(line)
    if not any(line.lower().startswith(".model") for line in kept):
        raise SimulationError(f"{name}: no size bin holds {sorted(sizes)}")
    return "\n".join(kept) + "\n"


def steady_library(header, netlist):
    """Device copies and the cell char_bitcell (ports as sacra_bitcell, parameters s0 to s5 in V)."""
    cell = Bitcell(netlist)
    kit = [path.read_text() for path in model_files(header) if path.name.startswith("models_fet") or "fet" in path.name]
    sources = [netlist] + kit
    lines = ["* Steady device copies and characterisation cell, written by sacra/characterise.py"]
    copies, sizes = {}, {}
    for device in cell.devices:
        sizes.setdefault(device["model"], set()).add((device["width"], device["length"]))
    for model, found in sizes.items():
        copies[model.lower()] = f"steady_{'n' if 'nfet' in model else 'p'}{len(copies)}"
        lines.append(steady_copy(subcircuit(model, sources), copies[model.lower()], found))
    parameters = " ".join(f"s{index}=0" for index in range(len(fit.DEVICES)))
    lines.append(f".subckt char_bitcell {' '.join(cell.ports)} {parameters}")
    for index, device in enumerate(cell.devices):
        line = re.sub(rf"\s{re.escape(device['model'])}\s", f" {copies[device['model'].lower()]} ", device["line"], count=1)
        lines.append(f"{line} shift={{s{index}}}")
    lines += cell.others
    lines.append(".ends char_bitcell")
    return cell, "\n".join(lines) + "\n"


def lean_netlist(header, netlist):
    """The netlist with its calls of the kit's whole FET subcircuits (the extracted regulator core)
    moved to lean copies that hold only the size bins in use. ngspice picks the same bins, and the
    runs print the same values at a tenth less CPU (design note: Model characterisation cost)."""
    found = [path for path in model_files(header) if path.name == "models_fet.spice"]
    if len(found) != 1:
        raise SimulationError(f"the corner's header names {len(found)} models_fet.spice files, expected 1")
    spec = importlib.util.spec_from_file_location("lean_devices", ROOT / "scripts" / "lean_devices.py")
    lean = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lean)
    try:
        return lean.lean_netlist(netlist, found[0].read_text().split("\n"), "char__", found[0])
    except SystemExit as error:
        raise SimulationError(str(error)) from None


def inner_device(model, header, netlist):
    """Name of the transistor inside a device subcircuit, for @m paths."""
    kit = [path.read_text() for path in model_files(header) if "fet" in path.name]
    body = subcircuit(model, [netlist] + kit)
    return re.search(r"^\s*(m\S+)", body, re.M | re.I)[1].lower()


# DOMAIN DECKS

def array_load():
    """The array's own vpuf wire estimate, so a domain of characterisation cells loads its regulator as the array does."""
    scope = {}
    exec(compile((ROOT / "spice" / "gen_array.py").read_text(), "gen_array.py", "exec"), scope)
    return scope["wire_caps"]()["vpuf"]


class Domain:
    """A ramp generator and regulator at one ramp time, with rows of characterisation cells on its vpuf."""

    def __init__(self, tag, ramp_us, cells, wire_load=True):
        self.tag, self.ramp_us, self.cells, self.wire_load = tag, ramp_us, list(cells), wire_load

    def lines(self, first):
        """The first domain takes the controls of ramp_controls.inc, and any other its own code and bias."""
        tag = self.tag
        lines = [f"* DOMAIN {tag.upper()}, {self.ramp_us} US"]
        if first:
            codes, bias = " ".join(f"code{bit}" for bit in range(6)), "ibias"
        else:
            lines.append(f"ibias_{tag} ibias_{tag} 0 dc 1u")
            for bit in range(6):
                node = f"code_{tag}{bit}"
                lines.append(f"v{node} {node}_source 0 {{vdd * {(CODES[self.ramp_us] >> bit) & 1}}}")
                lines.append(f"r{node} {node}_source {node}_in 100")
                lines.append(f"xbuf_{node} {node}_in 0 0 vdda vdda {node} sky130_fd_sc_hd__buf_2")
            codes, bias = " ".join(f"code_{tag}{bit}" for bit in range(6)), f"ibias_{tag}"
        arm, run = "arm", "run"
        lines.append(f"xramp_{tag} {bias} vref bias_en {arm} {run} {codes} vramp_{tag} ramp_done_{tag} pbias_{tag} vdda 0 sacra_ramp")
        lines.append(f"xreg_{tag} vramp_{tag} vpuf_{tag} en clamp preload_en pbias_{tag} vdda 0 sacra_regulator_wired")
        if self.wire_load:
            lines.append(f"cload_{tag} vpuf_{tag} 0 {array_load():.1f}f")
        # The wordline drivers hold every wordline at 0 V and the hold devices every bitline,
        # so the cells' bitline and wordline pins are tied to ground.
        for index, shifts in enumerate(self.cells):
            values = " ".join(f"s{device}={shift:.6e}" for device, shift in enumerate(shifts))
            lines.append(f"x{tag}{index} 0 0 0 vpuf_{tag} 0 char_bitcell {values}")
        return lines

    def saves(self):
        return [f"v(vpuf_{self.tag})"] + [f"v(x{self.tag}{index}.{node})" for index in range(len(self.cells)) for node in ("q", "qb")]


def array_lines(tag):
    lines = [f"* TRANSISTOR ARRAY, OWN MISMATCH DRAW, ON DOMAIN {tag.upper()}",
             "xarr " + " ".join(f"a_bl{col}" for col in range(COLUMNS)) + " " + " ".join(f"a_blb{col}" for col in range(COLUMNS)),
             "+ " + " ".join(["high"] * ROWS) + f" high high vpuf_{tag} vdda 0 sacra_array"]
    return lines


def array_nodes():
    return [f"xarr.xr{row}c{col}" for row in range(ROWS) for col in range(COLUMNS)]


def transient_deck(label, header_name, domains, stop, array=None, delvto=(), traces=None):
    """A deck that powers every domain up at once and prints each cell's nodes once the slowest domain
    reaches stop (V). array names the domain that the transistor array sits on, if any, delvto lists
    @m paths to print after the run, and traces maps a domain's tag to the cells whose waveforms are
    written to trace_TAG.txt."""
    slowest = max(domains, key=lambda domain: domain.ramp_us)
    lines = [f"* SACRA model characterisation, {label}",
             f'.include "{header_name}"', '.include "netlist.spice"', '.include "steady.spice"',
             f'.include "{ROOT / "spice" / "sacra_regulator_wires.inc"}"']
    if array:
        lines.append(f'.include "{ROOT / "spice" / "sacra_array.sp"}"')
    # The array comes first, so that its mismatch draw is the same in every deck of one seed.
    if array:
        lines += array_lines(array)
    lines.append(f".param code={CODES[slowest.ramp_us]} t_preload_off=1")
    lines.append(f'.include "{ROOT / "benches" / "ramp_controls.inc"}"')
    for domain in domains:
        lines += domain.lines(domain is slowest)
    saves = [name for domain in domains for name in domain.saves()]
    if array:
        saves += [f"v({node}.{side})" for node in array_nodes() for side in ("q", "qb")]
    lines += [".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    limit = 11e-6 + 1.5 * slowest.ramp_us * 1e-6 / 0.8
    # A cell's node holds about 0.3 fC, so the charge tolerance goes below it: at ngspice's default
    # of 10 fC the steps over the cell nodes go unchecked, and cells several millivolts from their
    # balance resolved to the wrong side (design note: Model characterisation cost).
    lines.append(".option chgtol=1e-16")
    lines += [".control", ONE_THREAD, f"stop when v(vpuf_{slowest.tag}) > {stop:.4g}", f"tran {MAX_STEP:.4g} {limit:.6g}",
              "let last = length(time) - 1", "print time[last]"]
    lines += [f"print {name}[last]" for name in saves]
    lines += [f"print {path}" for path in delvto]
    if traces:
        lines += ["set wr_singlescale"]
        for tag, cells in traces.items():
            vectors = " ".join(f"v(x{tag}{index}.q) v(x{tag}{index}.qb)" for index in cells)
            lines.append(f"wrdata trace_{tag}.txt v(vpuf_{tag}) {vectors}")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def run(folder, name, deck):
    """Run one deck with ngspice in folder; its log's text, or SimulationError."""
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    trouble = TROUBLE.findall(text)
    if done.returncode or trouble:
        raise SimulationError(f"the {name} run failed (exit {done.returncode}{', ' + trouble[0] if trouble else ''}), see {log}")
    return text


def cpu_seconds(text):
    """CPU time that ngspice's rusage reported."""
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    elapsed = re.search(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    return float(match[1]) if match else float(elapsed[1]) if elapsed else float("nan")


def outcomes(text, domain, source):
    """Outcome of every cell of a domain from a transient's log."""
    names = [f"v(vpuf_{domain.tag})[last]"] + [f"v(x{domain.tag}{index}.{node})[last]" for index in range(len(domain.cells))
                                                  for node in ("q", "qb")]
    values = fit.printed_values(text, names, source)
    supply = values[names[0]]
    return supply, [fit.outcome(values[f"v(x{domain.tag}{index}.q)[last]"], values[f"v(x{domain.tag}{index}.qb)[last]"], supply)
                    for index in range(len(domain.cells))]


def split(searches, found):
    """Outcomes of a flat list of cells back into one list a search."""
    rows, start = [], 0
    for search in searches:
        rows.append(found[start:start + len(search.steps)])
        start += len(search.steps)
    if start != len(found):
        raise fit.FitError(f"{len(found)} outcomes for {start} cells")
    return rows


def cells_of(searches):
    return [cell for search in searches for cell in search.cells()]


# NOISE AT THE BALANCE POINT

def noise_deck(library, header_name, balance, supply):
    """One steady cell at its balance, its domain held at supply, with a source in series with the
    reference gate as the noise input."""
    cell = re.search(r"^\.subckt char_bitcell\s+(.*?)\n(.*?)^\.ends char_bitcell", library, re.M | re.S)
    ports = [word for word in cell[1].split() if "=" not in word]
    nodes = dict(zip(ports, ["0", "0", "0", "vpuf", "0"]))
    lines = ["* SACRA model cell noise at its balance", f'.include "{header_name}"', '.include "steady.spice"',
             f"vsupply vpuf 0 {supply:.6g}", "vin gate_reference qb dc 0 ac 1"]
    for line in cell[2].splitlines():
        words = line.split()
        if not words:
            continue
        count = 4 if words[0].lower().startswith("x") else 2
        connected = [nodes.get(node, node) for node in words[1:1 + count]]
        if words[0].lower() == "xmdown_q":
            connected[1] = "gate_reference"
        rest = " ".join(words[1 + count:])
        rest = re.sub(r"\{s(\d)\}", lambda match: f"{balance if match[1] == '0' else 0:.6e}", rest)
        lines.append(" ".join([words[0]] + connected) + " " + rest)
    lines += [f".nodeset v(q)={supply / 2:.4g} v(qb)={supply / 2:.4g}", ".option sparse", ".control", ONE_THREAD, "op",
              "print v(q) v(qb)", "noise v(q,qb) vin dec 20 1 1e12", "setplot noise1", "set wr_singlescale",
              "wrdata noise.txt onoise_spectrum inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_sigma(folder, name, library, header_name, supply):
    """sigma_n in V, referred to the reference gate: the input noise integrated from NOISE_LOW_HZ to a
    decade above the cell's own pole at its balance point, the saddle between its two states. Also the
    pole in Hz. The cell carries no step: a balance found in the transient that comes from unequal
    node loads has no counterpart at DC."""
    text = run(folder, name, noise_deck(library, header_name, 0.0, supply))
    values = fit.printed_values(text, ["v(q)", "v(qb)"], name)
    high, low = max(values.values()), min(values.values())
    if high - low > supply / 4:
        raise SimulationError(f"{name}: the operating point is not the saddle between the two states (q {values['v(q)']:.3f} V, qb {values['v(qb)']:.3f} V)")
    data = np.loadtxt(folder / "noise.txt")
    frequency, output, referred = data[:, 0], data[:, 1], data[:, 2]
    # The gate-drain overlap carries the reference gate straight to the nodes, so above the pole the
    # gain levels off at a floor instead of falling, and in a cell that splits at a few tens of
    # millivolts it rises to it. The pole is where the gain has moved halfway, in decibels, from its
    # low-frequency value to that level (3 dB for a cell whose floor is half its gain).
    gain = np.log(output / referred)
    level = gain[np.argmax(np.abs(gain - gain[0]))]
    if abs(level - gain[0]) < np.log(1.05):
        raise SimulationError(f"{name}: the cell's gain is flat from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    moved = np.nonzero(np.abs(gain - gain[0]) > abs(level - gain[0]) / 2)[0]
    pole = frequency[moved[0]]
    band = (frequency >= NOISE_LOW_HZ) & (frequency <= 10 * pole)
    return float(np.sqrt(np.trapezoid(referred[band] ** 2, frequency[band]))), float(pole)


def resolution_supply(table, tag, searches, found):
    """Domain voltage at which the two reference cells on either side of the balance split by a tenth of it."""
    reference = searches[0]
    low, high = fit.flip(reference.steps, found[0], reference.name)
    volts = []
    for index, step in enumerate(reference.steps):
        if step not in (low, high):
            continue
        supply = table[:, 1]
        split = np.abs(table[:, 2 + 2 * index] - table[:, 3 + 2 * index])
        over = np.nonzero((split > 0.1 * supply) & (supply > 0.05))[0]
        if len(over) == 0:
            raise SimulationError(f"domain {tag}: a reference cell next to the balance never resolved")
        volts.append(supply[over[0]])
    return max(volts)


# ONE TEMPERATURE

# Domain voltage of the slowest ramp at which a transient stops, by temperature. Cells next to their
# balance split by a tenth of the domain at about 0.8 V at -40 C, 0.53 V at 25 C and 0.44 V at 85 C
# (model bench at tt), and every cell has resolved about 0.15 V above that.
STOP_VOLTS = {-40: 0.95, 25: 0.8, 85: 0.6}


# A faster ramp of a temperature with a slower grid ramp beside it stops here. Its cells resolve at a
# higher domain voltage: at ss_cold, -40 C, 14 of the 164 fine cells of the 50 us domain had not
# resolved at 0.95 V, where the 90 us domain stops. At 1.4 V no resolved cell moved at 20 ns.
FAST_STOP_VOLTS = 1.4


def stop_volts(temperature):
    points = sorted(STOP_VOLTS)
    return float(np.interp(temperature, points, [STOP_VOLTS[point] for point in points]))


def temperature_tag(temperature):
    """A temperature as the names of files, folders and grid points write it: m40 for -40 C, 25 for 25 C."""
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}"


class Result:
    """Coefficients of one grid point, with what the bench prints about them."""

    def __init__(self, temperature, ramp_us):
        self.temperature, self.ramp_us = temperature, ramp_us
        self.offset, self.weights, self.linearity, self.notes = 0.0, [], [], []
        self.sigma_noise = self.pole = self.supply = 0.0

    @property
    def name(self):
        return f"{temperature_tag(self.temperature)}c_{self.ramp_us}us"

    def line(self):
        return " ".join([self.name] + [f"{value:.6e}" for value in self.weights + [self.offset, self.sigma_noise]])


def own_offset(text, cells, tag, paths):
    """Largest spread of the steady devices' delvto less their own steps, device by device, in V, and
    each device's delvto without a step (the kit's threshold at the corner with no mismatch term)."""
    names = [paths(tag, index, device) for index in range(len(cells)) for device in fit.DEVICES]
    values = fit.printed_values(text, names, "delvto")
    largest, nominal = 0.0, {}
    # ngspice prints ten digits, so a spread below a nanovolt is rounding.
    for device_index, device in enumerate(fit.DEVICES):
        own = np.array([values[paths(tag, index, device)] - cells[index][device_index] for index in range(len(cells))])
        spread = float(np.max(own) - np.min(own))
        largest = max(largest, spread if spread > 1e-9 else 0.0)
        nominal[device] = float(np.median(own))
    return largest, nominal


def array_outcomes(text, tag):
    """Power-up state of the transistor array, cell by cell in row order; every cell must have resolved."""
    names = [f"v(vpuf_{tag})[last]"] + [f"v({node}.{side})[last]" for node in array_nodes() for side in ("q", "qb")]
    values = fit.printed_values(text, names, "array")
    found = [fit.outcome(values[f"v({node}.q)[last]"], values[f"v({node}.qb)[last]"], values[names[0]]) for node in array_nodes()]
    if None in found:
        raise fit.FitError(f"{found.count(None)} array cells unresolved at {values[names[0]]:.3f} V")
    return np.array(found)


def array_paths(inner):
    """@m paths of the array's delvto, cell by cell, devices in the order of fit.DEVICES. inner maps
    a device name to the transistor name inside its kit subcircuit."""
    return [f"@m.{node}.xm{device}.{inner[device]}[delvto]" for node in array_nodes() for device in fit.DEVICES]


def array_delvto(text, inner):
    paths = array_paths(inner)
    values = fit.printed_values(text, paths, "array delvto")
    return np.array([values[path] for path in paths]).reshape(len(array_nodes()), len(fit.DEVICES))


def inner_devices(cell, header, netlist):
    """Name of the transistor inside each device's subcircuit, by device name."""
    return {device["name"]: inner_device(device["model"], header, netlist) for device in cell.devices}


def characterise(folder, header, netlist, temperature, ramps, array=None, extra_delvto=()):
    """Coefficients at one temperature for each ramp, from a coarse and a fine transient of that ramp's
    domain alone, with the transistor array on the domain of ramp array in its coarse transient.
    Returns the results, the log text of the array's coarse run (else of the last one), the CPU
    seconds of every ngspice run, the largest own offset, the bit cell and the devices' delvto
    without a step."""
    tag_of = dict(zip(ramps, "abc"))
    header_name = f"header_{temperature_tag(temperature)}.spice"
    (folder / header_name).write_text(header_at(header, temperature))
    cell, library = steady_library(header, netlist)
    (folder / "steady.spice").write_text(library)
    (folder / "netlist.spice").write_text(lean_netlist(header, netlist))
    models = {device["model"] for device in cell.devices}
    inner = {model: inner_device(model, header, netlist) for model in models}
    by_name = {device["name"]: device for device in cell.devices}

    def steady_path(tag, index, device):
        return f"@m.x{tag}{index}.xm{device}.{inner[by_name[device]['model']]}[delvto]"

    # Each ramp has transients of its own, so that a fast domain stops at its own stop voltage
    # instead of running on until the slowest domain of its temperature gets there.
    results, cpu, offsets, kept = [], [], [], None
    for ramp in ramps:
        result = Result(temperature, ramp)
        tag, label = tag_of[ramp], f"{temperature:g} C, {ramp} us"
        on_array = ramp == array
        stop = stop_volts(temperature) if ramp == max(ramps) else FAST_STOP_VOLTS

        # COARSE PASS
        coarse = fit.coarse_plan()
        # The array brings its own vpuf wire load.
        domain = Domain(tag, ramp, cells_of(coarse), wire_load=not on_array)
        delvto = [steady_path(tag, index, device) for index in range(len(domain.cells)) for device in fit.DEVICES]
        deck = transient_deck(f"coarse pass, {label}", header_name, [domain], stop, on_array and tag,
                              delvto + (list(extra_delvto) if on_array else []))
        text = run(folder, f"coarse_{result.name}", deck)
        cpu.append(cpu_seconds(text))
        if on_array or kept is None:
            kept = text
        offsets.append(own_offset(text, domain.cells, tag, steady_path))
        supply, found = outcomes(text, domain, f"coarse pass at {label}")
        plan = fit.fine_plan(coarse, split(coarse, found))

        # FINE PASS
        domain = Domain(tag, ramp, cells_of(plan))
        deck = transient_deck(f"fine pass, {label}", header_name, [domain], stop, traces={tag: range(len(plan[0].steps))})
        text = run(folder, f"fine_{result.name}", deck)
        cpu.append(cpu_seconds(text))
        supply, found = outcomes(text, domain, f"fine pass at {label}")
        rows = split(plan, found)
        result.offset, result.weights, result.linearity, result.notes = fit.coefficients(plan, rows)
        table = np.loadtxt(folder / f"trace_{tag}.txt", ndmin=2)
        result.supply = resolution_supply(table, tag, plan, rows)

        # NOISE
        result.sigma_noise, result.pole = noise_sigma(folder, f"noise_{result.name}", library, header_name, result.supply)
        results.append(result)
    return results, kept, cpu, max(offset for offset, _ in offsets), cell, offsets[0][1]
