import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from time import monotonic
from typing import NamedTuple

import numpy as np

from . import decimate, loop, measure
from .netlist import SCALES

ROOT = Path(__file__).resolve().parent.parent
# The core and the benches use kit cells that no listed cell holds.
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUTS = (-0.4908, -0.243, 0.0095, 0.263, 0.4908)
# The order of conversion puts each input after a distant one.
ORDER = (-0.243, 0.4908, 0.0095, -0.4908, 0.263)
# The memory check converts +0.0095 V after +0.4908 V, after -0.4908 V and after itself.
MEMORY = (0.4908, 0.0095, -0.4908, 0.0095, 0.0095)
AFTER_HIGH, AFTER_LOW, AFTER_SAME = 1, 3, 4
# Input error allowed in a loop cycle, volts differential
HELD = 1e-3
LOOSE = "option reltol=1e-3"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|Unable to open|no such vector", re.M)
COLUMNS = ["clk", "valid", "reset", *(f"d{k}" for k in range(1, 8)), *(f"data{k}" for k in range(15, -1, -1)),
           "x1p", "x1n", "x2p", "x2n", "vcm", "vrefp", "vrefn", "inp", "inn"]


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        sys.exit(f"wavstep.bench: {missing.args[0]} is not set; run this through signoff")


def check_layout(script=ROOT / "layout/wavstep_int1.tcl", layout=ROOT / "build/layout/wavstep_int1.gds",
                 extracted=ROOT / "build/layout/wavstep_int1.spice"):
    """The drawn first integrator and its extraction must exist, each newer than what it is made from."""
    for made, source in ((layout, script), (extracted, layout)):
        if not made.is_file():
            sys.exit(f"wavstep.bench: {made} is missing; run make layout")
        if made.stat().st_mtime < source.stat().st_mtime:
            sys.exit(f"wavstep.bench: {made} is older than {source}; run make layout")


def write_deck(deck_name, body, folder):
    """A deck of the corner's header, the cells, the core and a bench body, in its run folder."""
    setting = environment()
    check_layout()
    logic = ROOT / "build/rtl/wavstep_logic.vvp"
    if not logic.is_file():
        sys.exit(f"wavstep.bench: {logic} is missing; run make rtl")
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "wavstep_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    deck = folder / f"{deck_name}.sp"
    deck.write_text("\n".join([
        f"* {deck_name}",
        f'.include "{setting["header"]}"',
        f'.include "{setting["netlist"]}"',
        f'.include "{Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS}"',
        f'.include "{ROOT / "netlist/wavstep_core.spice"}"',
        body,
        ".end",
        "",
    ]))
    return deck


def simulate(decks):
    """Run decks side by side, each in its own folder on one thread. Returns each one's log, wall and CPU seconds."""
    started = {}
    began = monotonic()
    for deck in decks:
        with open(deck.with_suffix(".log"), "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
        started[process.pid] = (deck, process)
    finished = {}
    try:
        while len(finished) < len(decks):
            pid, status, usage = os.wait4(-1, 0)
            if pid not in started:
                continue
            deck, process = started[pid]
            process.returncode = os.waitstatus_to_exitcode(status)
            log = deck.with_suffix(".log").read_text(errors="replace")
            if process.returncode != 0 or ERRORS.search(log):
                line = next((line for line in log.splitlines() if ERRORS.search(line)), f"exit code {process.returncode}")
                sys.exit(f"wavstep.bench: ngspice failed in {deck.with_suffix('.log')}: {line.strip()}")
            finished[deck] = (log, monotonic() - began, usage.ru_utime + usage.ru_stime)
    finally:
        # A failed run ends the bench, so its side-by-side runs must not go on without it.
        for _, process in started.values():
            if process.returncode is None and process.poll() is None:
                process.kill()
                process.wait()
    return [finished[deck] for deck in decks]


class Step(NamedTuple):
    """One conversion of a deck: its input in volts differential and its FINE level."""

    u: float
    fine: int
    judged: bool = True

    @property
    def cycles(self):
        return 32 if self.fine else 16


class Conversion:
    """One recorded conversion: its decisions, DATA word and the state of both integrators."""

    def __init__(self, step, found, time, columns, word):
        self.step = step
        self.found = found
        self.decisions = found.decisions
        self.code = decimate.code(found.decisions)
        self.word = word
        self.x1_left_pct = None

        def value(name, instant):
            return measure.at(time, columns[name], instant)

        def state(k, instant):
            return value(f"x{k}p", instant) - value(f"x{k}n", instant)

        self.x1_start = state(1, found.first)
        self.x1_end = state(1, found.final)
        self.x2 = state(2, found.final)
        self.vref = value("vrefp", found.final) - value("vrefn", found.final)
        # Common-mode errors of both integrators at the final decision, in mV
        self.cm_errors = [1000 * ((value(f"x{k}p", found.final) + value(f"x{k}n", found.final)) / 2 - value("vcm", found.final))
                          for k in (1, 2)]
        held = np.interp(found.loop, time, columns["inp"] - columns["inn"])
        self.input_error = float(np.max(np.abs(held - step.u)))

    def describe(self):
        left = "" if self.x1_left_pct is None else f", x1 {1000 * self.x1_start:+.2f} mV at the start, {self.x1_left_pct:.2f} % of the last"
        return (f"input {self.step.u:+.4f} V, P = {self.step.cycles}: decisions {''.join(map(str, self.decisions))}, "
                f"code {self.code}, DATA {self.word}, x1 {1000 * self.x1_end:+.1f} mV at the final decision{left}")


class Record:
    """One deck's record: its conversions back to back, the supply power and the common modes' lock."""

    def __init__(self, folder, log, vdd, plan, timing):
        self.plan = plan
        self.wall, self.cpu = timing
        body = (folder / "convert.sp").read_text()
        period, ramp, resets = (parameter(body, name) for name in ("period", "ramp", "resets"))
        self.converting = sum(step.cycles + 2 for step in plan)
        self.cycles = round(resets) + self.converting + 0.8
        self.power_mw = logged(log, "vdda_mw")
        time, columns = measure.read_columns(folder / "conversions.txt", COLUMNS)
        level = vdd / 2
        found = measure.conversions(time, columns, level, [step.cycles for step in plan])
        if found and abs(found[0].started - (resets + 0.5) * period) > 2e-9:
            raise measure.RecordError(f"{folder}: the first conversion starts at {found[0].started * 1e9:.1f} ns, "
                                      f"not after {resets:g} reset cycles")
        words = measure.results(time, columns, level)
        self.conversions = [Conversion(step, conversion, time, columns, words.pop(conversion.end, None))
                            for step, conversion in zip(plan, found)]
        self.extra_words = len(words)
        for before, after in zip(self.conversions, self.conversions[1:]):
            after.x1_left_pct = 100 * after.x1_start / before.x1_end
        for conversion in self.conversions:
            if conversion.input_error > HELD:
                raise measure.RecordError(f"{folder}: the input of the {conversion.step.u:+.4f} V conversion is "
                                          f"{1000 * conversion.input_error:.2f} mV off in a loop cycle")
        # Common-mode lock before the first loop cycle
        self.period, self.ramp, self.end = period, ramp, min((resets + 1) * period, time[-1])
        self.time, self.columns = time, columns
        self.lock = [measure.lock_cycles(time, columns, period, ramp, self.end, integrators) for integrators in ((1, 2), (1,), (2,))]


def parameter(body, name):
    """A number of a deck's .param line, with its SPICE scale."""
    match = re.search(rf"(?m)^\.param {name}=([-+0-9.eE]+)([a-zA-Z]*)\s*$", body)
    if not match or match[2].lower() not in ("", *SCALES):
        sys.exit(f"wavstep.bench: the deck has no plain '.param {name}=' number")
    return float(match[1]) * SCALES.get(match[2].lower(), 1.0)


def held_levels(body, source, levels, lengths):
    """A deck body whose source holds one level a conversion, moving 1 ns into each conversion's reset cycle.

    lengths are the conversions' clock cycles, P + 2 each.
    """
    points = ["0 0", f"{{ramp}} {levels[0]}"]
    offset = 0
    for k in range(1, len(levels)):
        offset += lengths[k - 1]
        if levels[k] != levels[k - 1]:
            points.append(f"{{first + {offset}*period + 1n}} {levels[k - 1]} {{first + {offset}*period + 2n}} {levels[k]}")
    text, count = re.subn(rf"(?m)^({source} \S+ 0) pwl\(.*\)$", lambda match: f"{match[1]} pwl({' '.join(points)})", body)
    if count != 1:
        sys.exit(f"wavstep.bench: the deck has no single '{source} ... pwl(...)' line")
    return text


def plan_body(plan, tight, resets=None):
    """The convert deck for a plan of conversions back to back after one power-up."""
    parameters = {"cycles": sum(step.cycles + 2 for step in plan)}
    if resets is not None:
        parameters["resets"] = resets
    if not plan:
        parameters["u"] = 0
    body = deck_body(ROOT / "benches/convert.sp", **parameters)
    if plan:
        lengths = [step.cycles + 2 for step in plan]
        body = held_levels(body, "vinp", [f"{{vdd/2{step.u / 2:+.6g}}}" for step in plan], lengths)
        body = held_levels(body, "vinn", [f"{{vdd/2{-step.u / 2:+.6g}}}" for step in plan], lengths)
        body = held_levels(body, "vfine", [f"{{{step.fine}*vddd}}" for step in plan], lengths)
    return solver(body, tight)


def run_plans(plans, tight, resets=None):
    """Each plan as one deck of back-to-back conversions after one power-up, the decks side by side."""
    setting = environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    decks = [write_deck("convert", plan_body(plan, tight, resets), folder / f"deck{k}") for k, plan in enumerate(plans, 1)]
    outcomes = simulate(decks)
    records = [Record(deck.parent, log, vdd, plan, timing) for deck, plan, (log, *timing) in zip(decks, plans, outcomes)]
    for k, record in enumerate(records, 1):
        print(f"* deck {k}: {len(record.plan)} conversions, {record.cycles:.1f} cycles, {record.wall / 60:.1f} min wall, "
              f"{record.cpu / 60:.1f} min CPU, {record.cpu / record.cycles:.1f} CPU s a cycle")
    return records


def deck_body(path, **parameters):
    """A bench deck without its title line, with some of its .param defaults replaced."""
    lines = Path(path).read_text().splitlines()[1:]
    text = "\n".join(lines)
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^(\.param(?: \w+=\S+)*) {name}=\S+", rf"\g<1> {name}={value}", text)
        if count != 1:
            sys.exit(f"wavstep.bench: {path} has no single '.param {name}=' line")
    return text


def solver(body, tight):
    """A deck body with its looser solver line, or without it for gear at the header's reltol."""
    if body.count(LOOSE) != 1:
        sys.exit(f"wavstep.bench: the deck has no single '{LOOSE}' line")
    return body.replace(LOOSE, "* solver of the header") if tight else body


def logged(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        sys.exit(f"wavstep.bench: the log has no {name}")
    try:
        value = float(match[1])
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        sys.exit(f"wavstep.bench: the log gives {name} = {match[1]}")
    return value


# PRINTED FIGURES
def common_modes(conversions):
    """Print each integrator's worst output common-mode error over the conversions, so a railed OTA shows."""
    for k in (0, 1):
        worst = max((conversion.cm_errors[k] for conversion in conversions), key=abs)
        print(f"cm{k + 1}_error_mv = {worst:.3f}")
        print(f"cm{k + 1}_error_abs_mv = {abs(worst):.3f}")


def lock(records):
    """Print the reset cycles after the ramp until both common modes stay within 5 mV of VCM, worst over the decks."""
    for name, k in (("cm", 0), ("cm1", 1), ("cm2", 2)):
        print(f"{name}_lock_cycles = {max(record.lock[k][0] for record in records):.2f}")
    locked = all(record.lock[0][1] for record in records)
    if not locked:
        print("* the common modes were not within 5 mV of VCM at the end of the reset cycles, so the count is the window's")
    print(f"cm_locked = {int(locked)}")


def mismatches(conversions, records):
    """DATA words unequal to the Python filter's code, missing, or presented where no conversion ended."""
    return sum(conversion.word != conversion.code for conversion in conversions) + sum(record.extra_words for record in records)


def power(records):
    """Analog supply power while converting, over the decks by their conversions' length."""
    return sum(record.power_mw * record.converting for record in records) / sum(record.converting for record in records)


def against_model(plans, records, bits):
    """The model on the decks' own inputs, in the same order and back to back from its own start.

    Codes are compared at the bench's resolution, and the inputs read from the decisions and the
    final x2, which carry no quantization error, in mV. The model runs without noise, as the
    transistors do in a transient.
    """
    from . import model
    folder = Path(environment()["dir"]) / "model"
    parameters, fixtures_cpu = model.build(folder / "fixtures")
    runs = [model.start(parameters, model.levels([(step.u, step.fine) for step in plan]), folder, f"deck{k}", noise=False)
            for k, plan in enumerate(plans, 1)]
    outcome = model.finish(runs)
    lsb = 2 * decimate.FULL_SCALE_CODE / 2 ** bits
    codes, residues = [], []
    for k, record in enumerate(records, 1):
        found, _ = outcome[f"deck{k}"]
        for number, (conversion, modelled) in enumerate(zip(record.conversions, found), 1):
            transistor_u = decimate.from_residue(conversion.decisions, conversion.x2, conversion.vref)
            model_u = decimate.from_residue(modelled.decisions, modelled.x2_final, parameters["vref"])
            model_code = decimate.code(modelled.decisions)
            mark = "" if conversion.step.judged else " (not judged)"
            print(f"* model deck {k} conversion {number}{mark}: decisions {''.join(map(str, modelled.decisions))}, code {model_code} "
                  f"against {conversion.code}, read from the residue {1000 * model_u:+.4f} mV against {1000 * transistor_u:+.4f} mV")
            if conversion.step.judged:
                codes.append((model_code - conversion.code) / lsb)
                residues.append(1000 * (model_u - transistor_u))
    print(f"model_diff_lsb = {max(abs(value) for value in codes):.4f}")
    print(f"residue_diff_mv = {max(abs(value) for value in residues):.4f}")
    print(f"model_cpu_s = {sum(fixtures_cpu.values()) + sum(used for _, used in outcome.values()):.1f}")


# COMMANDS
def convert(fine, tight):
    """The five DC inputs back to back, with the error after end-point gain and offset removal."""
    bits = 12 if fine else 10
    if fine:
        # Two decks side by side. Deck two's first conversion, at P = 16, is not judged. It gives
        # -0.4908 V the memory of +0.0095 V, as in deck one's order.
        plans = [[Step(u, 1) for u in ORDER[:3]], [Step(ORDER[2], 0, judged=False), *(Step(u, 1) for u in ORDER[3:])]]
    else:
        plans = [[Step(u, 0) for u in ORDER]]
    records = run_plans(plans, tight)
    judged = [conversion for record in records for conversion in record.conversions if conversion.step.judged]
    by_input = {conversion.step.u: conversion for conversion in judged}
    if sorted(by_input) != sorted(INPUTS) or len(judged) != len(INPUTS):
        sys.exit(f"wavstep.bench: the decks converted {sorted(by_input)}, not the five DC inputs once each")
    print(f"* order of conversion: {', '.join(f'{u:+.4f}' for u in ORDER)} V")
    for k, record in enumerate(records, 1):
        for number, conversion in enumerate(record.conversions, 1):
            mark = "" if conversion.step.judged else " (not judged)"
            print(f"* deck {k} conversion {number}{mark}: {conversion.describe()}")
    codes = [by_input[u].code for u in INPUTS]
    worst, errors = measure.dc_error(INPUTS, codes, bits)
    for k, (code, error) in enumerate(zip(codes, errors), 1):
        print(f"code{k} = {code}")
        print(f"error{k}_lsb = {error:.4f}")
    print(f"data_mismatches = {mismatches(judged, records)}")
    print(f"dc_error_lsb = {worst:.4f}")
    print(f"vdda_mw = {power(records):.4f}")
    common_modes(judged)
    lock(records)
    against_model(plans, records, bits)


def memory(fine):
    """+0.0095 V after +0.4908 V, after -0.4908 V and after itself, back to back."""
    bits = 12 if fine else 10
    lsb = 2 * decimate.FULL_SCALE_CODE / 2 ** bits
    records = run_plans([[Step(u, fine) for u in MEMORY]], False)
    conversions = records[0].conversions
    print(f"* order of conversion: {', '.join(f'{u:+.4f}' for u in MEMORY)} V, P = {conversions[0].step.cycles}")
    for k, conversion in enumerate(conversions, 1):
        print(f"* conversion {k}: {conversion.describe()}")
    for k, conversion in enumerate(conversions, 1):
        print(f"code{k} = {conversion.code}")
    for k, conversion in enumerate(conversions[1:], 2):
        print(f"x1_left{k}_pct = {conversion.x1_left_pct:.3f}")
    same = conversions[AFTER_SAME].code
    print(f"after_high_lsb = {(conversions[AFTER_HIGH].code - same) / lsb:.3f}")
    print(f"after_low_lsb = {(conversions[AFTER_LOW].code - same) / lsb:.3f}")
    print(f"data_mismatches = {mismatches(conversions, records)}")
    common_modes(conversions)
    lock(records)


def settling(resets):
    """Reset cycles alone after the power-up, with the cycles until both common modes lock.

    Besides the lock within 5 mV of VCM, the count within 5 mV of each common mode's own settled
    error, which is its error in the same phase of the last whole cycle, for a CMFB whose static
    error exceeds 5 mV.
    """
    record, = run_plans([[]], False, resets=resets)
    time, columns, period = record.time, record.columns, record.period
    cycles = range(int(np.ceil(record.ramp / period)), int((record.end - 0.75 * period) / period) + 1)
    for cycle in cycles:
        modes = measure.phase_modes(time, columns, period, cycle)
        print(f"* cycle {cycle}: cm1 {1000 * modes[1][0]:+.2f} and {1000 * modes[1][1]:+.2f} mV, "
              f"cm2 {1000 * modes[2][0]:+.2f} and {1000 * modes[2][1]:+.2f} mV in phase 1 and phase 2")
    lock([record])
    settled = measure.phase_modes(time, columns, period, cycles[-1])
    for k in (1, 2):
        print(f"cm{k}_settled_phase1_mv = {1000 * settled[k][0]:.3f}")
        print(f"cm{k}_settled_phase2_mv = {1000 * settled[k][1]:.3f}")
    for name, integrators in (("cm", (1, 2)), ("cm1", (1,)), ("cm2", (2,))):
        count, _ = measure.lock_cycles(time, columns, period, record.ramp, record.end, integrators, reference=settled)
        print(f"{name}_settle_cycles = {count:.2f}")


def offset(tight):
    """One conversion at P = 16 with both inputs at VCM, read from the decisions and the final x2."""
    record, = run_plans([[Step(0.0, 0)]], tight)
    run, = record.conversions
    print(f"* decisions {''.join(map(str, run.decisions))}, final x2 {1000 * run.x2:.3f} mV, VREF {1000 * run.vref:.2f} mV")
    print(f"offset_mv = {1000 * decimate.from_residue(run.decisions, run.x2, run.vref):.4f}")
    print(f"quantized_offset_mv = {1000 * decimate.estimate(run.decisions, run.vref):.4f}")
    common_modes([run])


def transfer(fine, low, high, points):
    """Transistor and ideal codes over a range of DC inputs, each from its own power-up, side by side."""
    cycles = 32 if fine else 16
    inputs = np.linspace(low, high, points)
    records = run_plans([[Step(float(u), fine)] for u in inputs], False)
    runs = [record.conversions[0] for record in records]
    for k, (u, run) in enumerate(zip(inputs, runs), 1):
        ideal = decimate.code(loop.convert(u, cycles))
        print(f"* input {u:+.4f} V: decisions {''.join(map(str, run.decisions))}")
        print(f"code{k} = {run.code}")
        print(f"ideal{k} = {ideal}")
    common_modes(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wavstep.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("convert", help="the five DC inputs back to back")
    one.add_argument("--fine", type=int, choices=(0, 1), required=True)
    two = commands.add_parser("offset", help="one conversion at P = 16 with the input at VCM")
    sweep = commands.add_parser("transfer", help="conversions of the whole core over a range of inputs")
    sweep.add_argument("--fine", type=int, choices=(0, 1), required=True)
    sweep.add_argument("--low", type=float, required=True)
    sweep.add_argument("--high", type=float, required=True)
    sweep.add_argument("--points", type=int, required=True)
    for command in (one, two):
        command.add_argument("--tight", action="store_true", help="gear at reltol 1e-4, for the solver comparison")
    check = commands.add_parser("memory", help="+0.0095 V after distant inputs and after itself, back to back")
    check.add_argument("--fine", type=int, choices=(0, 1), required=True)
    start = commands.add_parser("lock", help="reset cycles alone after the power-up, with the common modes' lock")
    start.add_argument("--resets", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "convert":
            convert(args.fine, args.tight)
        elif args.command == "offset":
            offset(args.tight)
        elif args.command == "memory":
            memory(args.fine)
        elif args.command == "lock":
            settling(args.resets)
        else:
            transfer(args.fine, args.low, args.high, args.points)
    except (measure.RecordError, ValueError) as error:
        sys.exit(f"wavstep.bench: {error}")


if __name__ == "__main__":
    main()
