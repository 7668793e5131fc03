import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import decimate, measure

ROOT = Path(__file__).resolve().parent.parent
# The core and the benches use kit cells that no listed cell holds.
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUTS = (-0.513, -0.243, 0.011, 0.263, 0.519)
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|Unable to open|no such vector", re.M)
COLUMNS = ["clk", "valid", "reset", *(f"d{k}" for k in range(1, 8)), *(f"data{k}" for k in range(15, -1, -1))]


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        sys.exit(f"wavstep.bench: {missing.args[0]} is not set; run this through signoff")


def write_deck(deck_name, body, folder):
    """A deck of the corner's header, the cells, the core and a bench body, in its run folder."""
    setting = environment()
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


def conversion(folder, log, vdd, cycles):
    """The decisions of the one conversion that a run recorded."""
    time, columns = measure.read_columns(folder / "conversions.txt", COLUMNS)
    found = measure.decisions(time, columns, vdd / 2, cycles)
    if len(found) != 1:
        sys.exit(f"wavstep.bench: {folder} recorded {len(found)} conversions where one was run")
    return found[0], measure.results(time, columns, vdd / 2), logged(log, "vdda_mw")


def deck_body(path, **parameters):
    """A bench deck without its title line, with some of its .param defaults replaced."""
    lines = Path(path).read_text().splitlines()[1:]
    text = "\n".join(lines)
    for name, value in parameters.items():
        text, count = re.subn(rf"(?m)^(\.param(?: \w+=\S+)*) {name}=\S+", rf"\1 {name}={value}", text)
        if count != 1:
            sys.exit(f"wavstep.bench: {path} has no single '.param {name}=' line")
    return text


def logged(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        sys.exit(f"wavstep.bench: the log has no {name}")
    return float(match[1])


def convert(fine):
    """Five DC conversions, each from its own power-up and reset, run side by side."""
    setting = environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    cycles = 32 if fine else 16
    bits = 12 if fine else 10
    decks = [write_deck("convert", deck_body(ROOT / "benches/convert.sp", fine=int(fine), u=u), folder / f"input{k}")
             for k, u in enumerate(INPUTS, 1)]
    logs = simulate(decks)
    runs = [conversion(deck.parent, log, vdd, cycles) for deck, log in zip(decks, logs)]
    codes = [decimate.code(decisions) for decisions, _, _ in runs]
    worst, errors = measure.dc_error(INPUTS, codes, bits)
    mismatches = 0
    for k, ((decisions, words, _), code, error) in enumerate(zip(runs, codes, errors), 1):
        print(f"* input {INPUTS[k - 1]:+.3f} V: decisions {''.join(map(str, decisions))}, DATA {words}")
        print(f"code{k} = {code}")
        print(f"error{k}_lsb = {error:.4f}")
        mismatches += words != [code]
    print(f"data_mismatches = {mismatches}")
    print(f"dc_error_lsb = {worst:.4f}")
    print(f"vdda_mw = {sum(power for _, _, power in runs) / len(runs):.4f}")


def offset():
    """One conversion at P = 32 with both inputs at VCM; the result is the input-referred offset."""
    setting = environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    deck = write_deck("offset", deck_body(ROOT / "benches/convert.sp", fine=1, u=0), folder)
    log, = simulate([deck])
    decisions, _, _ = conversion(folder, log, vdd, 32)
    print(f"* decisions {''.join(map(str, decisions))}")
    print(f"offset_mv = {1000 * decimate.estimate(decisions):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wavstep.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("convert", help="five DC conversions of the whole core")
    one.add_argument("--fine", type=int, choices=(0, 1), required=True)
    commands.add_parser("offset", help="one conversion at P = 32 with the input at VCM")
    args = parser.parse_args(argv)
    if args.command == "convert":
        convert(args.fine)
    else:
        offset()


if __name__ == "__main__":
    main()
