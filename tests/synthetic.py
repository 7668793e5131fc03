import numpy as np

from wavstep import decimate
from wavstep.bench import COLUMNS

PERIOD = 50e-9
LEVEL = 1.2
VCM = 0.6


class Cycle:
    """What one clock cycle of a synthetic record holds: the state in phase 1 and the logic's outputs."""

    def __init__(self, reset, code=0, x1=0.0, x2=0.0, u=0.0, cm1=0.0, cm2=0.0, word=None):
        self.reset, self.code, self.x1, self.x2, self.u = reset, code, x1, x2, u
        self.cm1, self.cm2, self.word = cm1, cm2, word


def schedule(resets, conversions, x1_end=0.3, x1_left=0.1):
    """Reset cycles after the power-up, then conversions back to back.

    conversions holds (input, P, thermometer codes of decisions 2 to P + 1). x1 grows to x1_end over
    each conversion, and its reset leaves x1_left of it. Each final decision is read in the reset
    cycle of the next conversion, whose input it already holds, and DATA carries the filter's code.
    """
    cycles = [Cycle(True) for _ in range(resets)]
    cycles.append(Cycle(True, u=conversions[0][0]))
    held = 0.0
    for number, (u, count, codes) in enumerate(conversions):
        for n in range(count + 1):
            x1 = held if n == 0 else x1_end * n / (count + 1)
            cycles.append(Cycle(False, code=codes[n - 2] if n >= 2 else 0, x1=x1, u=u))
        following = conversions[number + 1][0] if number + 1 < len(conversions) else u
        cycles.append(Cycle(True, code=codes[-1], x1=x1_end, u=following, word=decimate.code([4, 3, *codes])))
        held = x1_left * x1_end
    return cycles


def columns(cycles, step=0.5e-9):
    """Time and every column that the convert deck records, from a list of cycles.

    The reset control changes on each falling edge to the next cycle's value, the state moves at the
    start of each cycle, and VALID and DATA rise after the falling edge of the cycle that holds a word.
    """
    time = np.arange(0, len(cycles) * PERIOD, step)
    index = np.minimum((time // PERIOD).astype(int), len(cycles) - 1)
    late = (time % PERIOD) >= PERIOD / 2
    following = np.minimum(index + 1, len(cycles) - 1)
    values = {"clk": np.where(late, 0.0, LEVEL)}
    values["reset"] = np.array([cycles[following[k]].reset if late[k] else cycles[index[k]].reset
                                for k in range(len(time))]) * LEVEL
    codes = np.array([cycles[k].code for k in index])
    for bit in range(1, 8):
        values[f"d{bit}"] = (codes >= bit) * LEVEL
    words = np.array([cycles[k].word if cycles[k].word is not None and late[j] else 0 for j, k in enumerate(index)])
    shown = np.array([cycles[k].word is not None and late[j] for j, k in enumerate(index)])
    values["valid"] = shown * LEVEL
    for bit in range(16):
        values[f"data{15 - bit}"] = ((words.astype(np.int64) & 0xFFFF) >> (15 - bit) & 1) * LEVEL
    for name, part in (("x1", "x1"), ("x2", "x2")):
        difference = np.array([getattr(cycles[k], part) for k in index])
        mode = np.array([getattr(cycles[k], f"cm{name[1]}") for k in index])
        values[f"{name}p"] = VCM + mode + difference / 2
        values[f"{name}n"] = VCM + mode - difference / 2
    values["vcm"] = np.full(len(time), VCM)
    values["vrefp"] = np.full(len(time), VCM + 0.3)
    values["vrefn"] = np.full(len(time), VCM - 0.3)
    u = np.array([cycles[k].u for k in index])
    values["inp"] = VCM + u / 2
    values["inn"] = VCM - u / 2
    return time, values


def write(path, time, values, names=COLUMNS):
    """An ngspice wrdata file: a time column before each vector."""
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.6e} {values[name][row]:.6e}" for name in names) + "\n")
