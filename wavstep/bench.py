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


def simulate(deck_name, body, folder):
    """Run a deck body after the corner's header, the cells and the core, in the run folder."""
    setting = environment()
    logic = ROOT / "build/rtl/wavstep_logic.vvp"
    if not logic.is_file():
        sys.exit(f"wavstep.bench: {logic} is missing; run make rtl")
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
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{deck_name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        line = next((line for line in log.splitlines() if ERRORS.search(line)), f"exit code {done.returncode}")
        sys.exit(f"wavstep.bench: ngspice failed in {folder / deck_name}.log: {line.strip()}")
    return log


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
    setting = environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    cycles = 32 if fine else 16
    bits = 12 if fine else 10
    log = simulate("convert", deck_body(ROOT / "benches/convert.sp", fine=int(fine)), folder)
    time, columns = measure.read_columns(folder / "conversions.txt", COLUMNS)
    found = measure.decisions(time, columns, vdd / 2, cycles)
    if len(found) != len(INPUTS):
        sys.exit(f"wavstep.bench: {len(found)} conversions were recorded where {len(INPUTS)} were run")
    codes = [decimate.code(one) for one in found]
    worst, errors = measure.dc_error(INPUTS, codes, bits)
    words = measure.results(time, columns, vdd / 2)
    for k, (decisions, code, error) in enumerate(zip(found, codes, errors), 1):
        print(f"* input {INPUTS[k - 1]:+.3f} V: decisions {''.join(map(str, decisions))}")
        print(f"code{k} = {code}")
        print(f"error{k}_lsb = {error:.4f}")
    print(f"data_mismatches = {sum(word != code for word, code in zip(words, codes)) + abs(len(codes) - len(words))}")
    print(f"dc_error_lsb = {worst:.4f}")
    print(f"vdda_mw = {logged(log, 'vdda_mw'):.4f}")


def offset():
    """One conversion at P = 32 with both inputs at VCM; the result is the input-referred offset."""
    setting = environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    body = deck_body(ROOT / "benches/convert.sp", fine=1, count=1, u1=0)
    simulate("offset", body, folder)
    time, columns = measure.read_columns(folder / "conversions.txt", COLUMNS)
    found = measure.decisions(time, columns, vdd / 2, 32)
    if len(found) != 1:
        sys.exit(f"wavstep.bench: {len(found)} conversions were recorded where one was run")
    print(f"* decisions {''.join(map(str, found[0]))}")
    print(f"offset_mv = {1000 * decimate.estimate(found[0]):.4f}")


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
