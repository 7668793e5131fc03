import os
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import loop, netlist

ROOT = Path(__file__).resolve().parent.parent
COMPILED = ROOT / "build/model/wavstep_model.vvp"
SOURCES = sorted((ROOT / "model").glob("*.sv"))

# TIMING OF THE MODEL
# The first rising edge of CLK comes half a period into the run, and the input is taken 25.46 ns
# after each rising edge, where TOPCM falls, as model/wavstep_model.sv does it.
PERIOD = 50e-9
FIRST_EDGE = 25e-9
SAMPLE = 25.46e-9
CURVE_POINTS = 41
SWITCH_POINTS = 13


class ModelError(ValueError):
    """A model run that failed, or a record that is missing, cut off or garbled."""


class Converted(NamedTuple):
    """One conversion of a model record."""

    number: int
    cycles: int
    decisions: list
    x1_start: float
    x2_start: float
    x1_final: float
    x2_final: float


# PARAMETERS
def ideal(vref=loop.VREF):
    """Parameters of the ideal loop: exact capacitor ratios, OTAs of infinite gain, no noise."""
    parameters = {"vref": vref}
    parameters["switch_start"] = -0.3
    parameters["switch_step"] = 0.6 / (SWITCH_POINTS - 1)
    for k in range(SWITCH_POINTS):
        parameters[f"switch_tau{k}"] = 1e-12
        parameters[f"switch_error{k}"] = 0.0
    for k, threshold in enumerate(loop.thresholds(vref), 1):
        parameters[f"threshold{k}"] = threshold
    for name, ci, unit in (("1", 4e-12, 2e-12 / 7), ("2", 0.5e-12, 0.5e-12 / 7)):
        cs = ci * (loop.B1 if name == "1" else loop.C1)
        for side in ("p", "n"):
            parameters[f"int{name}_ci_{side}"] = ci
            parameters[f"int{name}_cs_{side}"] = cs
            parameters[f"int{name}_cp_{side}"] = 0.0
            for k in range(1, 8):
                parameters[f"dac{name}_{side}{k}"] = unit
        parameters[f"int{name}_ota_start"] = -1.0
        parameters[f"int{name}_ota_step"] = 2.0 / (CURVE_POINTS - 1)
        for k in range(CURVE_POINTS):
            parameters[f"int{name}_ota_e{k}"] = 0.0
        for term in ("settle_linear", "settle_slew", "settle_level", "opening_offset", "opening_linear", "opening_square",
                     "reset_state", "reset_residue", "noise_rms"):
            parameters[f"int{name}_{term}"] = 0.0
        parameters[f"int{name}_seed"] = 1 if name == "1" else 2
    return parameters


def arguments(parameters):
    """vvp plusargs of a parameter set, every value a finite number."""
    words = []
    for name, value in parameters.items():
        if isinstance(value, str):
            words.append(f"+{name}={value}")
            continue
        if not np.isfinite(value):
            raise ModelError(f"model parameter {name} is {value}")
        words.append(f"+{name}={int(value)}" if isinstance(value, (int, np.integer)) else f"+{name}={float(value):.12g}")
    return words


# STIMULI
def levels(steps):
    """One DC level and FINE a conversion, as (u, fine) pairs in order."""
    stimulus = {"levels": len(steps), "conversions": len(steps)}
    for k, (u, fine) in enumerate(steps, 1):
        stimulus[f"level{k}"] = float(u)
        stimulus[f"fine{k}"] = int(fine)
    return stimulus


def tone(amplitude, frequency, fine, conversions, phase=0.0):
    return {"tone_amplitude": amplitude, "tone_frequency": frequency, "tone_phase": phase, "fine": int(fine),
            "conversions": conversions}


def sample_instants(cycles, conversions):
    """Instants at which each conversion's P + 1 loop cycles take the input, in seconds.

    Conversion k (from 0) has its loop cycle n in clock cycle k (P + 2) + n after the model's first
    rising edge, since each conversion's reset cycle follows the loop cycles of the one before.
    """
    k = np.arange(conversions)[:, None]
    n = np.arange(cycles + 1)[None, :]
    return FIRST_EDGE + PERIOD * (k * (cycles + 2) + n) + SAMPLE


# RUNS
def compiled():
    if not COMPILED.is_file():
        raise ModelError(f"{COMPILED} is missing; run make model")
    if any(COMPILED.stat().st_mtime < source.stat().st_mtime for source in SOURCES):
        raise ModelError(f"{COMPILED} is older than model/; run make model")
    return COMPILED


def run(parameters, stimulus, folder, name, noise):
    """One model run, its record read back. Returns the conversions and the run's CPU seconds."""
    return finish([start(parameters, stimulus, folder, name, noise)])[name]


def read_record(path, cycles):
    """The conversions of a model record, which must hold one line for each P in cycles."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if len(lines) != len(cycles):
        raise ModelError(f"{path}: {len(lines)} conversions where {len(cycles)} were run")
    found = []
    for number, (line, count) in enumerate(zip(lines, cycles), 1):
        words = line.split()
        try:
            if len(words) != 7:
                raise ValueError
            index, length = int(words[0]), int(words[1])
            decisions = [int(digit) for digit in words[2]]
            states = [float(word) for word in words[3:]]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a conversion line: {line!r}") from None
        if index != number or length != count or len(decisions) != count + 2 or max(decisions) > loop.LEVELS:
            raise ModelError(f"{path}:{number}: conversion {index} with P = {length} and {len(decisions)} decisions "
                             f"where conversion {number} with P = {count} was run")
        if not np.all(np.isfinite(states)):
            raise ModelError(f"{path}:{number}: a state is not a finite number")
        found.append(Converted(index, length, decisions, *states))
    return found


# FIXTURES
# Block simulations at the corner of the run, each a deck in benches/ run side by side on one
# thread each. Their figures become the model's parameters.
FIXTURES = ("ota", "step", "flash", "switch")
BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$", re.M)
KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"


def defined(text):
    return {match.upper() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def fixture_body(path, netlist_text, **parameters):
    """A fixture deck without its title line, its leaf includes made absolute or dropped where the
    cells already hold them, and some .param defaults replaced."""
    cells = defined(netlist_text)
    lines = []
    for line in Path(path).read_text().splitlines()[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if match:
            target = (Path(path).parent / match[1].strip("'\"")).resolve()
            if not target.is_file():
                raise ModelError(f"{path}: {target} is missing; run make all")
            if defined(target.read_text()) <= cells:
                line = f"* {match[1]} is held by the cells"
            else:
                line = f'.include "{target}"'
        lines.append(line)
    text = "\n".join(lines)
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+\s*$", f".param {name}={value:.6g}", text)
        if count != 1:
            raise ModelError(f"{path} has no single '.param {name}=' line")
    return text


def figures(log, names, source):
    """Named numbers of a fixture log, every one present and finite."""
    found = {match[1]: match[2] for match in FIGURE.finditer(log)}
    values = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{source}: the log has no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ModelError(f"{source}: {name} = {found[name]} is not a number") from None
        if not np.isfinite(values[name]):
            raise ModelError(f"{source}: {name} = {found[name]}")
    return values


def cap_deck(sizes):
    """A deck that measures one kit cap_cmim of each size, four times, and the wire-load scale."""
    lines = ["vtest drive 0 dc 0 ac 1"]
    for k, (w, l) in enumerate(sizes):
        for copy in range(4):
            lines += [f"vsize{k}_{copy} drive node{k}_{copy} 0", f"xsize{k}_{copy} node{k}_{copy} 0 cap_cmim w={w:.6g} l={l:.6g}"]
    lines += ["vwire drive wire 0", "xwire wire 0 cparasitic c=100f", ".control", "ac lin 1 1meg 1meg"]
    for k in range(len(sizes)):
        total = " + ".join(f"abs(imag(i(vsize{k}_{copy})))" for copy in range(4))
        lines += [f"let size{k}_f = 1e15 * ({total}) / 4 / (2 * pi * 1e6)", f'echo "size{k}_f = $&size{k}_f"']
    lines += ["let wire_scale = abs(imag(i(vwire))) / (2 * pi * 1e6) / 100e-15", 'echo "wire_scale = $&wire_scale"', ".endc"]
    return "\n".join(lines)


def capacitance_values(log, sizes, source):
    """Each cap_cmim size's capacitance at the corner and the scale of the kit's wire loads."""
    found = figures(log, [f"size{k}_f" for k in range(len(sizes))] + ["wire_scale"], source)
    values = {size: found[f"size{k}_f"] * 1e-15 for k, size in enumerate(sizes)}

    def capacitance(leaf):
        if leaf.cell == "C":
            return leaf.parameters["c"]
        if leaf.cell == "CPARASITIC":
            return netlist.number(leaf.parameters["c"]) * found["wire_scale"]
        return values[(netlist.number(leaf.parameters["w"]), netlist.number(leaf.parameters["l"]))]

    return capacitance


def run_fixtures(folder, header, cells):
    """The capacitor deck, then every fixture deck side by side with the network capacitances that
    the first gave. Returns the integrators' sides, each log and each deck's CPU seconds."""
    from . import bench
    folder = Path(folder)
    netlist_text = Path(cells).read_text()
    leaves = {top: netlist.flatten(netlist_text, top) for top in ("wavstep_int1", "wavstep_int2")}
    sizes = sorted({(netlist.number(leaf.parameters["w"]), netlist.number(leaf.parameters["l"]))
                    for devices in leaves.values() for leaf in devices if leaf.cell == "CAP_CMIM"})

    def write(name, body):
        (folder / name).mkdir(parents=True, exist_ok=True)
        deck = folder / name / f"{name}.sp"
        deck.write_text("\n".join([f"* model fixture {name}", f'.include "{header}"', f'.include "{cells}"',
                                   f'.include "{Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / bench.KIT_CELLS}"', body, ".end", ""]))
        return deck

    (log, _, cpu_caps), = bench.simulate([write("caps", cap_deck(sizes))])
    capacitance = capacitance_values(log, sizes, folder / "caps/caps.log")
    sides = {top: netlist.sides(devices, capacitance) for top, devices in leaves.items()}
    loads = {top: output_load(devices, capacitance) for top, devices in leaves.items()}
    first, second = sides["wavstep_int1"], sides["wavstep_int2"]
    network = {"ota": {"ci1": mean(side.ci for side in first), "csum1": mean(side.cs + sum(side.units) + side.cp for side in first),
                       "cload1": loads["wavstep_int1"], "ci2": mean(side.ci for side in second),
                       "csum2": mean(side.cs + sum(side.units) + side.cp for side in second), "cload2": loads["wavstep_int2"]},
               "switch": {"cs": mean(side.cs for side in first)},
               "flash": {"dac_current": sum(mean(sum(side.units) for side in pair) for pair in (first, second)) * 0.3 / PERIOD},
               "step": {}}
    decks = [write(name, fixture_body(ROOT / f"benches/model_{name}.sp", netlist_text, **network[name])) for name in FIXTURES]
    outcomes = bench.simulate(decks)
    logs = {name: log for name, (log, _, _) in zip(FIXTURES, outcomes)}
    cpu = {"caps": cpu_caps, **{name: used for name, (_, _, used) in zip(FIXTURES, outcomes)}}
    return sides, logs, cpu


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def output_load(leaves, capacitance):
    """Capacitance on OUTP in phase 2 outside the OTA and the summing island: wiring and wire loads."""
    island = netlist.islands(leaves)["P"]
    total = 0.0
    for leaf in leaves:
        if leaf.cell in ("C", "CPARASITIC") and "OUTP" in leaf.nodes[:2]:
            far = leaf.nodes[1] if leaf.nodes[0] == "OUTP" else leaf.nodes[0]
            if far not in island and far != "OUTP":
                total += capacitance(leaf)
    return total


# PARAMETERS FROM THE FIXTURES
def kit_mismatch():
    """The kit's cap_cmim mismatch: relative sigma times the square root of the area in um2."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MISMATCH
    try:
        match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if not match:
        raise ModelError(f"{path} gives no cap_carea_mm statistic")
    return float(match[1])


def drawn(side, generator, sigma):
    """A side with every cap_cmim instance drawn from the kit's statistic, or as it is without a generator."""
    if generator is None:
        return side

    def shift(kind):
        return sum(value * sigma / np.sqrt(area) * generator.standard_normal() for value, area in side.parts[kind])

    return side._replace(ci=side.ci + shift("ci"), cs=side.cs + shift("cs"),
                         units=[unit + shift(k) for k, unit in enumerate(side.units, 1)])


def ota_curve(path, j):
    """OTA j's summing-node voltage against its output on a uniform grid, from the DC sweep."""
    from . import measure
    _, columns = measure.read_columns(path, ["x1", "e1", "cm1", "x2", "e2", "cm2"])
    x, e = columns[f"x{j}"], columns[f"e{j}"]
    # Keep the sweep up to where the output stops following its target, so x increases.
    rising = np.concatenate(([True], np.diff(x) > 1e-4))
    start, stop = np.argmax(rising), len(x)
    for k in range(1, len(x)):
        if not rising[k]:
            if x[k] > 0:
                stop = k
                break
            start = k
    x, e = x[start:stop], e[start:stop]
    if len(x) < 8 or np.any(np.diff(x) <= 0):
        raise ModelError(f"{path}: OTA {j}'s output does not follow the sweep over enough points")
    grid = np.linspace(x[0], x[-1], CURVE_POINTS)
    return grid, np.interp(grid, x, e)


def static_step(x, side_p, side_n, grid, curve, in_p, in_n, level, vref):
    """The integrator's output after one phase 2 by the model's own charge equations, without
    settling, opening or noise, from a reset summing-node common mode."""
    # As model/integrator.sv reads the curve: the end segments go on outside the grid.
    def error_voltage(v):
        position = (v - grid[0]) / (grid[1] - grid[0])
        k = min(max(int(np.floor(position)), 0), len(grid) - 2)
        return curve[k] + (curve[k + 1] - curve[k]) * (position - k)

    signs = np.array([1.0 if k <= level else -1.0 for k in range(1, 8)])
    charge_p = float(np.dot(side_p.units, signs)) * vref / 2
    charge_n = -float(np.dot(side_n.units, signs)) * vref / 2
    gain_p, gain_n = 2 / side_p.ci, 2 / side_n.ci
    held_p, held_n = side_p.ci + side_p.cp, side_n.ci + side_n.cp
    total_p, total_n = held_p + side_p.cs + sum(side_p.units), held_n + side_n.cs + sum(side_n.units)
    denominator = gain_p * total_p + gain_n * total_n
    feedback = gain_p * total_p * gain_n * total_n / denominator
    e = error_voltage(x)
    own_p = held_p * e / 2 - side_p.cs * in_p + charge_p
    total = gain_n * (-held_n * e / 2 - side_n.cs * in_n + charge_n) + gain_p * own_p
    base = x + gain_p * total_p * total / denominator - gain_p * own_p
    held = base + feedback * e
    for _ in range(3):
        held = base + feedback * error_voltage(held)
    return held


def step_terms(values, j, steps, side_p, side_n, grid, curve, vref):
    """Least-squares terms of integrator j's error against the model's own static step.

    For each step of the fixture, the output held in the next phase 1 less what the model's charge
    equations give from the same start, input and decision: settling, the opening of TOPSUM and
    whatever else the equations leave out. Settling terms follow the step, opening terms the level,
    and the model's level terms stay at zero.
    """
    rows, errors = [], []
    for k in range(1, steps + 1):
        start, held = values[f"step{k}_x{j}_start"], values[f"step{k}_x{j}_d"]
        if j == 1:
            in_p, in_n = values[f"step{k}_u"] / 2, -values[f"step{k}_u"] / 2
        else:
            in_p, in_n = values[f"step{k}_x1_start"] / 2, -values[f"step{k}_x1_start"] / 2
        level = int(round(values[f"step{k}_m"]))
        predicted = static_step(start, side_p, side_n, grid, curve, in_p, in_n, level, vref)
        step = predicted - start
        rows.append([step, step * abs(step), 1.0, predicted])
        errors.append(held - predicted)
    if len(rows) < 8:
        raise ModelError(f"the step fixture gives {len(rows)} steps of integrator {j}, eight or more are needed")
    # Four terms from nine steps. The level terms of settling and opening stay at zero, because nine
    # steps that scatter by about 0.2 mV about any fit do not resolve them.
    terms, *_ = np.linalg.lstsq(np.array(rows), np.array(errors), rcond=None)
    spread = float(np.max(np.abs(np.array(rows) @ terms - np.array(errors))))
    return [terms[0], terms[1], 0.0], [terms[2], terms[3], 0.0], spread


def parameters(sides, logs, folder, temperature, seed):
    """Model parameters from the fixtures' logs at the run's corner.

    seed draws every cap_cmim instance of both integrators from the kit's statistic, as a mismatch
    sample of the transistors draws its own; None leaves them as the netlist gives them.
    """
    folder = Path(folder)
    values = {name: {match[1]: match[2] for match in FIGURE.finditer(log)} for name, log in logs.items()}
    generator = None if seed is None else np.random.default_rng(int(seed))
    sigma = kit_mismatch()
    step_count = sum(1 for name in values["step"] if re.fullmatch(r"step\d+_x1_c", name))
    step = figures(logs["step"], [f"step{k}_x{j}_{point}" for k in range(1, step_count + 1) for j in (1, 2)
                                  for point in ("a", "b", "c", "d", "start")]
                   + [f"step{k}_{name}" for k in range(1, step_count + 1) for name in ("u", "m")]
                   + [f"reset{r}_{when}_x{j}" for r in (1, 2) for when in ("before", "after") for j in (1, 2)] + ["vref_mv"], folder / "step")
    flash = figures(logs["flash"], [f"threshold{k}_mv" for k in range(1, 8)] + ["vref_mv"], folder / "flash")
    switch = figures(logs["switch"], [f"{name}{k}_{unit}" for name, unit in (("switch_level", "v"), ("tau", "ns"), ("sample_error", "mv"))
                                      for k in range(1, SWITCH_POINTS + 1)], folder / "switch")
    ota = figures(logs["ota"], ["ota1_noise_uv", "ota2_noise_uv"], folder / "ota")

    result = {"vref": flash["vref_mv"] * 1e-3}
    for k in range(1, 8):
        result[f"threshold{k}"] = flash[f"threshold{k}_mv"] * 1e-3
    levels = np.array([switch[f"switch_level{k}_v"] for k in range(1, SWITCH_POINTS + 1)])
    taus = np.array([switch[f"tau{k}_ns"] for k in range(1, SWITCH_POINTS + 1)]) * 1e-9
    if np.any(np.diff(levels) <= 0):
        raise ModelError(f"{folder / 'switch'}: the switch levels do not increase")
    grid = np.linspace(levels[0], levels[-1], SWITCH_POINTS)
    result["switch_start"], result["switch_step"] = grid[0], grid[1] - grid[0]
    errors = np.array([switch[f"sample_error{k}_mv"] for k in range(1, SWITCH_POINTS + 1)]) * 1e-3
    for k, (tau, error) in enumerate(zip(np.interp(grid, levels, taus), np.interp(grid, levels, errors))):
        result[f"switch_tau{k}"] = tau
        result[f"switch_error{k}"] = error

    kt = BOLTZMANN * (temperature + 273.15)
    for j, top in ((1, "wavstep_int1"), (2, "wavstep_int2")):
        side_p, side_n = (drawn(side, generator, sigma) for side in sides[top])
        for name, side in (("p", side_p), ("n", side_n)):
            result[f"int{j}_ci_{name}"] = side.ci
            result[f"int{j}_cs_{name}"] = side.cs
            result[f"int{j}_cp_{name}"] = side.cp
            for k, unit in enumerate(side.units, 1):
                result[f"dac{j}_{name}{k}"] = unit
        grid, curve = ota_curve(folder / "ota/ota_dc.txt", j)
        result[f"int{j}_ota_start"], result[f"int{j}_ota_step"] = grid[0], grid[1] - grid[0]
        for k, e in enumerate(curve):
            result[f"int{j}_ota_e{k}"] = e
        # Fitted against the netlist's own capacitors, so that a draw's mismatch stays in the model.
        settle, opening, spread = step_terms(step, j, step_count, *sides[top], grid, curve, step["vref_mv"] * 1e-3)
        result[f"int{j}_fit_spread"] = spread
        for name, value in zip(("settle_linear", "settle_slew", "settle_level"), settle):
            result[f"int{j}_{name}"] = value
        for name, value in zip(("opening_offset", "opening_linear", "opening_square"), opening):
            result[f"int{j}_{name}"] = value
        before = [step[f"reset{r}_before_x{j}"] for r in (1, 2)]
        after = [step[f"reset{r}_after_x{j}"] for r in (1, 2)]
        # The readings agree with the tight solver within 4 uV, so outputs 20 mV apart give the residue
        # within 2e-4.
        if abs(before[0] - before[1]) < 0.02:
            raise ModelError(f"the step fixture's resets of integrator {j} follow outputs only {before[0] - before[1]:.3f} V apart")
        residue = (after[0] - after[1]) / (before[0] - before[1])
        result[f"int{j}_reset_residue"] = residue
        result[f"int{j}_reset_state"] = after[0] - residue * before[0]
        # Sampled kT/C of the sampling and DAC capacitors in both phases, on both sides, and the OTA's
        # noise as .noise gives it on x in phase 2. When TOPSUM opens, the sampling and DAC capacitors
        # leave with their share of the summing node's noise charge, so x keeps (Cs + Cdac)/Ct of
        # the OTA's output noise. Both are estimates.
        thermal = sum(4 * kt * (side.cs + sum(side.units)) / side.ci ** 2 for side in (side_p, side_n)) / 2
        kept = mean((side.cs + sum(side.units)) / (side.ci + side.cp + side.cs + sum(side.units)) for side in (side_p, side_n))
        result[f"int{j}_noise_rms"] = np.sqrt(thermal + (kept * ota[f"ota{j}_noise_uv"] * 1e-6) ** 2)
        result[f"int{j}_seed"] = (int(seed) if seed is not None else 0) * 2 + j
    return result


# RECORDS
CONVERSIONS = 2048
AMPLITUDE = loop.VREF * 10 ** (-1 / 20)
RECORDS = {16: 0.45, 32: 0.1}   # P and the tone's place in the output rate


def start(parameters, stimulus, folder, name, noise):
    """A model run started in the background, with what finish() needs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    words = arguments({**parameters, **stimulus, "noise": int(bool(noise)), "record": str(record)})
    (folder / f"{name}.args").write_text("\n".join(words) + "\n")
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["vvp", "-n", str(compiled()), *words], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cycles = [32 if stimulus.get(f"fine{k}", stimulus.get("fine")) else 16 for k in range(1, stimulus["conversions"] + 1)]
    return {"name": name, "process": process, "log": folder / f"{name}.log", "record": record, "cycles": cycles}


def finish(runs):
    """Wait for every started run; each one's conversions and CPU seconds, or ModelError for the first that failed."""
    results = {}
    pending = {run["process"].pid: run for run in runs}
    while pending:
        pid, status, usage = os.wait4(-1, 0)
        run = pending.pop(pid, None)
        if run is None:
            continue
        run["process"].returncode = os.waitstatus_to_exitcode(status)
        text = Path(run["log"]).read_text(errors="replace")
        if run["process"].returncode != 0 or "FATAL" in text:
            for other in pending.values():
                other["process"].kill()
            line = next((line for line in text.splitlines() if "FATAL" in line or "rror" in line), f"exit code {run['process'].returncode}")
            raise ModelError(f"the model run {run['name']} failed: {line.strip()}")
        results[run["name"]] = (read_record(run["record"], run["cycles"]), usage.ru_utime + usage.ru_stime)
    return results


def tone_record(cycles):
    from . import spectrum
    bin = spectrum.coherent_bin(RECORDS[cycles], CONVERSIONS)
    return bin, tone(AMPLITUDE, spectrum.tone_frequency(bin, CONVERSIONS, cycles), cycles == 32, CONVERSIONS)


def spectrum_of(conversions, bin):
    from . import decimate, spectrum
    volts = np.array([decimate.code(conversion.decisions) for conversion in conversions]) * loop.VREF / decimate.FULL_SCALE_CODE
    return spectrum.analyse(volts, bin, CONVERSIONS)


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "temp", "corner")}
    except KeyError as missing:
        raise SystemExit(f"wavstep.model: {missing.args[0]} is not set; run this through signoff")


def describe(result, cpu):
    """Print what the fixtures gave, for a reader of the log."""
    print(f"* fixtures: {', '.join(f'{name} {used:.1f}' for name, used in cpu.items())} CPU s, {sum(cpu.values()):.1f} in all")
    for j in (1, 2):
        for side in ("p", "n"):
            ci = result[f"int{j}_ci_{side}"]
            units = sum(result[f"dac{j}_{side}{k}"] for k in range(1, 8))
            print(f"* integrator {j} side {side.upper()}: Ci {ci * 1e12:.4f} pF, Cs/Ci {result[f'int{j}_cs_{side}'] / ci:.5f}, "
                  f"Cdac/Ci {units / ci:.5f}, Cp {result[f'int{j}_cp_{side}'] * 1e15:.1f} fF")
        slope = np.diff([result[f"int{j}_ota_e{k}"] for k in range(CURVE_POINTS)]) / result[f"int{j}_ota_step"]
        print(f"* integrator {j}: OTA offset {-1e3 * result[f'int{j}_ota_e{CURVE_POINTS // 2}']:+.3f} mV at the middle of the curve, "
              f"DC gain {20 * np.log10(1 / np.max(np.abs(slope))):.1f} dB at least over {result[f'int{j}_ota_start']:+.2f} to "
              f"{result[f'int{j}_ota_start'] + (CURVE_POINTS - 1) * result[f'int{j}_ota_step']:+.2f} V; settling "
              f"{result[f'int{j}_settle_linear']:+.2e}, {result[f'int{j}_settle_slew']:+.2e}/V, {result[f'int{j}_settle_level']:+.2e}/V2 "
              f"of the step; opening {1e3 * result[f'int{j}_opening_offset']:+.4f} mV {result[f'int{j}_opening_linear']:+.2e} x "
              f"{result[f'int{j}_opening_square']:+.2e} x2, fit within {1e3 * result[f'int{j}_fit_spread']:.4f} mV; reset {1e3 * result[f'int{j}_reset_state']:+.3f} mV + "
              f"{result[f'int{j}_reset_residue']:+.2e} x; noise {1e6 * result[f'int{j}_noise_rms']:.1f} uV rms a cycle")
    thresholds = ", ".join(f"{1e3 * result['threshold' + str(k)]:+.2f}" for k in range(1, 8))
    taus = [1e9 * result["switch_tau" + str(k)] for k in range(SWITCH_POINTS)]
    print(f"* thresholds {thresholds} mV, VREF {1e3 * result['vref']:.3f} mV, sampling tau {min(taus):.3f} to {max(taus):.3f} ns")


def build(folder, seed=None):
    """Fixtures at the run's corner, then the model's parameters. Returns them and the fixtures' CPU seconds."""
    setting = environment()
    sides, logs, cpu = run_fixtures(Path(folder), setting["header"], setting["netlist"])
    result = parameters(sides, logs, folder, float(setting["temp"]), seed)
    describe(result, cpu)
    return result, cpu


def draws(count, jobs):
    """SFDR at P = 32 over count draws of every capacitor unit from the kit's statistic, the rest
    of the model from one run of the fixtures at the corner. Each draw's seed is its number."""
    setting = environment()
    folder = Path(setting["dir"]) / "model"
    sides, logs, cpu = run_fixtures(folder / "fixtures", setting["header"], setting["netlist"])
    describe(parameters(sides, logs, folder / "fixtures", float(setting["temp"]), None), cpu)
    bin, stimulus = tone_record(32)
    found, used = [], 0.0
    for first in range(1, count + 1, jobs):
        runs = [start(parameters(sides, logs, folder / "fixtures", float(setting["temp"]), seed), stimulus, folder / "draws",
                      f"draw{seed}", True) for seed in range(first, min(first + jobs, count + 1))]
        for name, (conversions, seconds) in finish(runs).items():
            found.append(spectrum_of(conversions, bin).sfdr_db)
            used += seconds
            (folder / "draws" / f"{name}.txt").unlink()
    values = np.sort(np.array(found))
    print(f"* {count} draws at P = {32}, bin {bin}, noise on, {used / 60:.1f} CPU min in the model")
    for low in range(int(np.floor(values[0])), int(np.ceil(values[-1])) + 1):
        print(f"* {low} to {low + 1} dB: {int(np.sum((values >= low) & (values < low + 1)))}")
    print(f"sfdr_worst_db = {values[0]:.2f}")
    print(f"sfdr_half_percent_db = {np.percentile(values, 0.5):.2f}")
    print(f"sfdr_median_db = {np.median(values):.2f}")
    print(f"below_70_db = {int(np.sum(values < 70))}")


def main():
    import argparse
    from . import spectrum
    parser = argparse.ArgumentParser(prog="python3 -m wavstep.model")
    parser.add_argument("--draws", type=int, help="SFDR over this many capacitor draws instead of the records")
    parser.add_argument("--jobs", type=int, default=4, help="model runs side by side for --draws")
    args = parser.parse_args()
    if args.draws:
        try:
            draws(args.draws, args.jobs)
        except (ModelError, netlist.NetlistError, ValueError) as error:
            raise SystemExit(f"wavstep.model: {error}")
        return
    setting = environment()
    seed = os.environ.get("SIGNOFF_SEED") or None
    folder = Path(setting["dir"]) / "model"
    try:
        result, cpu = build(folder / "fixtures", seed)
        # A mismatch sample serves sfdr_fine alone, so it runs the P = 32 record with noise only.
        plan = [(32, True)] if seed is not None else [(16, True), (16, False), (32, True), (32, False)]
        bins, runs = {}, []
        for cycles, noise in plan:
            bins[cycles], stimulus = tone_record(cycles)
            runs.append(start(result, stimulus, folder, f"record{cycles}{'' if noise else '_noiseless'}", noise))
        outcome = finish(runs)
        for name, (conversions, used) in outcome.items():
            cycles = conversions[0].cycles
            found = spectrum_of(conversions, bins[cycles])
            label = f"sndr{cycles}{'_noiseless' if name.endswith('noiseless') else ''}_db"
            frequency = spectrum.tone_frequency(bins[cycles], CONVERSIONS, cycles)
            print(f"* {name}: P = {cycles}, {CONVERSIONS} conversions back to back, bin {bins[cycles]} "
                  f"({bins[cycles] / CONVERSIONS:.4f} of the output rate, {frequency / 1e3:.2f} kHz), amplitude "
                  f"{found.amplitude:.4f} V, {used:.1f} CPU s")
            print(f"{label} = {found.sndr_db:.2f}")
            if cycles == 32 and not name.endswith("noiseless"):
                print(f"sfdr32_db = {found.sfdr_db:.2f}")
        print(f"model_cpu_s = {sum(cpu.values()) + sum(used for _, used in outcome.values()):.1f}")
    except (ModelError, netlist.NetlistError, ValueError) as error:
        raise SystemExit(f"wavstep.model: {error}")


if __name__ == "__main__":
    main()
