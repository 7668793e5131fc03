import argparse
import re
import sys
from pathlib import Path

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def section(log):
    """The figures and row lines that one signoff sim run printed, or why there are none."""
    text = log.read_text() if log.is_file() else ""
    figures = [line for line in text.splitlines() if FIGURES.match(line) and "=" in line]
    rows = [line for line in text.splitlines() if ROW.match(line)]
    if not figures:
        failure = next((line for line in text.splitlines() if "error" in line.lower() or "fail" in line.lower()), "no output")
        return [f"**failed**: {failure.strip()}"]
    return [*figures, *rows]


def crossed(folder, benches, corners, title):
    """An rst page of each bench's figures at each crossed corner, failures included."""
    lines = [title, "=" * len(title), ""]
    lines += ["Each block's shortest bench was run once at each crossing by ``make crossed``, with the",
              "configuration corners/crossed.toml. The lines below are what ``signoff sim`` printed.", ""]
    for corner in corners:
        lines += [corner, "-" * len(corner), ""]
        for bench in benches:
            lines += [f"``{bench}``", "", "::", ""]
            lines += [f"   {line}" for line in section(Path(folder) / f"{bench}.{corner}.log")]
            lines += [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wavstep.report")
    parser.add_argument("folder")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    sys.stdout.write(crossed(args.folder, args.benches, args.corners, args.title) + "\n")


if __name__ == "__main__":
    main()
