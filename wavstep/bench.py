import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import decimate, loop, measure

ROOT = Path(__file__).resolve().parent.parent
# The core and the benches use kit cells that no listed cell holds.
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUTS = (-0.4908, -0.243, 0.0095, 0.263, 0.4908)
LOOSE = "option reltol=1e-3"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|Unable to open|no such vector", re.M)
COLUMNS = ["clk", "valid", "reset", *(f"d{k}" for k in range(1, 8)), *(f"data{k}" for k in range(15, -1, -1)),
           "x1p", "x1n", "x2p", "x2n", "vcm", "vrefp", "vrefn"]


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


def simulate(runs):
    """Run decks, each in its own folder and each on one thread, side by side. Returns their logs."""
    started = [(deck, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True)) for deck in runs]
    logs = []
    try:
        for deck, process in started:
            log = process.communicate()[0]
            deck.with_suffix(".log").write_text(log)
            if process.returncode != 0 or ERRORS.search(log):
                line = next((line for line in log.splitlines() if ERRORS.search(line)), f"exit code {process.returncode}")
                sys.exit(f"wavstep.bench: ngspice failed in {deck.with_suffix('.log')}: {line.strip()}")
            logs.append(log)
    finally:
        # A failed run ends the bench, so its side-by-side runs must not go on without it.
        for _, process in started:
            if process.poll() is None:
                process.kill()
    return logs


class Conversion:
    """One recorded conversion: its decisions, DATA words, supply power and the state at its final decision."""

    def __init__(self, folder, log, vdd, cycles):
        time, columns = measure.read_columns(folder / "conversions.txt", COLUMNS)
        found = measure.conversions(time, columns, vdd / 2, cycles)
        if len(found) != 1:
            sys.exit(f"wavstep.bench: {folder} recorded {len(found)} conversions where one was run")
        self.decisions, instant = found[0]
        self.words = measure.results(time, columns, vdd / 2)
        self.power_mw = logged(log, "vdda_mw")

        def value(name):
            return measure.at(time, columns[name], instant)

        self.x2 = value("x2p") - value("x2n")
        self.vref = value("vrefp") - value("vrefn")
        # Common-mode errors of both integrators at the final decision, in mV
        self.cm_errors = [1000 * ((value(f"x{k}p") + value(f"x{k}n")) / 2 - value("vcm")) for k in (1, 2)]


def common_modes(runs):
    """Print each integrator's worst output common-mode error over the runs, so a railed OTA shows."""
    for k in (0, 1):
        worst = max((run.cm_errors[k] for run in runs), key=abs)
        print(f"cm{k + 1}_error_mv = {worst:.3f}")
        print(f"cm{k + 1}_error_abs_mv = {abs(worst):.3f}")


def deck_body(path, **parameters):
    """A bench deck without its title line, with some of its .param defaults replaced."""
    lines = Path(path).read_text().splitlines()[1:]
    text = "\n".join(lines)
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^(\.param(?: \w+=\S+)*) {name}=\S+", rf"\1 {name}={value}", text)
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
    return float(match[1])


def run_inputs(inputs, fine, tight):
    """DC conversions of the whole core, each from its own power-up and reset, run side by side."""
    setting = environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    decks = [write_deck("convert", solver(deck_body(ROOT / "benches/convert.sp", fine=int(fine), u=u), tight),
                        folder / f"input{k}") for k, u in enumerate(inputs, 1)]
    logs = simulate(decks)
    return [Conversion(deck.parent, log, vdd, 32 if fine else 16) for deck, log in zip(decks, logs)]


def convert(fine, tight):
    """The five DC inputs, with the error after end-point gain and offset removal."""
    bits = 12 if fine else 10
    runs = run_inputs(INPUTS, fine, tight)
    codes = [decimate.code(run.decisions) for run in runs]
    worst, errors = measure.dc_error(INPUTS, codes, bits)
    mismatches = 0
    for k, (run, code, error) in enumerate(zip(runs, codes, errors), 1):
        print(f"* input {INPUTS[k - 1]:+.4f} V: decisions {''.join(map(str, run.decisions))}, DATA {run.words}")
        print(f"code{k} = {code}")
        print(f"error{k}_lsb = {error:.4f}")
        mismatches += run.words != [code]
    print(f"data_mismatches = {mismatches}")
    print(f"dc_error_lsb = {worst:.4f}")
    print(f"vdda_mw = {sum(run.power_mw for run in runs) / len(runs):.4f}")
    common_modes(runs)


def offset(tight):
    """One conversion at P = 16 with both inputs at VCM, read from the decisions and the final x2."""
    run, = run_inputs([0.0], False, tight)
    print(f"* decisions {''.join(map(str, run.decisions))}, final x2 {1000 * run.x2:.3f} mV, VREF {1000 * run.vref:.2f} mV")
    print(f"offset_mv = {1000 * decimate.from_residue(run.decisions, run.x2, run.vref):.4f}")
    print(f"quantized_offset_mv = {1000 * decimate.estimate(run.decisions, run.vref):.4f}")
    common_modes([run])


def transfer(fine, low, high, points):
    """Transistor and ideal codes over a range of DC inputs."""
    cycles = 32 if fine else 16
    inputs = np.linspace(low, high, points)
    runs = run_inputs(inputs, fine, False)
    for k, (u, run) in enumerate(zip(inputs, runs), 1):
        ideal = decimate.code(loop.convert(u, cycles))
        print(f"* input {u:+.4f} V: decisions {''.join(map(str, run.decisions))}")
        print(f"code{k} = {decimate.code(run.decisions)}")
        print(f"ideal{k} = {ideal}")
    common_modes(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wavstep.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("convert", help="five DC conversions of the whole core")
    one.add_argument("--fine", type=int, choices=(0, 1), required=True)
    two = commands.add_parser("offset", help="one conversion at P = 16 with the input at VCM")
    sweep = commands.add_parser("transfer", help="conversions of the whole core over a range of inputs")
    sweep.add_argument("--fine", type=int, choices=(0, 1), required=True)
    sweep.add_argument("--low", type=float, required=True)
    sweep.add_argument("--high", type=float, required=True)
    sweep.add_argument("--points", type=int, required=True)
    for command in (one, two):
        command.add_argument("--tight", action="store_true", help="gear at reltol 1e-4, for the solver comparison")
    args = parser.parse_args(argv)
    if args.command == "convert":
        convert(args.fine, args.tight)
    elif args.command == "offset":
        offset(args.tight)
    else:
        transfer(args.fine, args.low, args.high, args.points)


if __name__ == "__main__":
    main()
