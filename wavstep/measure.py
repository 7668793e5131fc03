from typing import NamedTuple

import numpy as np

from . import decimate
from .loop import FORCED

FULL_SCALE = 1.2  # volts differential, from -VREF to +VREF


class RecordError(ValueError):
    """A recorded waveform file is missing, cut off or not what the bench writes."""


def read_columns(path, names):
    """Time and the named columns of an ngspice wrdata file, which writes a time column before each vector."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2 * len(names):
            raise RecordError(f"{path}:{number}: {len(values)} numbers where {2 * len(names)} were expected")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: no waveform")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not a finite number")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def falling_edges(time, clock, level):
    below = clock < level
    found = np.nonzero(~below[:-1] & below[1:])[0]
    return np.array([time[k] + (time[k + 1] - time[k]) * (clock[k] - level) / (clock[k] - clock[k + 1]) for k in found])


class Found(NamedTuple):
    """One conversion found in a record."""

    decisions: list   # m[0..P+1]
    cycles: int       # P
    reset: int        # falling edge of its reset cycle, an index into the record's falling edges
    end: int          # falling edge of the next reset cycle, which reads its final decision
    started: float    # time of the falling edge of its reset cycle
    first: float      # instant in phase 1 of the first loop cycle, where x1[0] is held
    final: float      # instant at which the final decision is read, where x1[P+1] is held
    loop: np.ndarray  # one instant late in phase 1 of every loop cycle, where the input is sampled


def conversions(time, columns, level, cycles, lead=2e-9):
    """The conversions of a record, one for each P in cycles, in order and back to back.

    Decisions are read just before the falling edges of CLK. A cycle whose reset control is high
    before its falling edge is a reset cycle. A reset cycle followed by a loop cycle starts a
    conversion, whose final decision is read in the next reset cycle, and that reset cycle starts
    the next conversion. The forced decisions n = 0 and n = 1 are taken from the logic's rule.
    """
    expected = [int(count) for count in np.atleast_1d(cycles)]
    edges = falling_edges(time, columns["clk"], level)
    if len(edges) == 0:
        raise RecordError("the record has no falling clock edge")

    def high(name):
        return np.interp(edges - lead, time, columns[name]) > level

    reset = high("reset")
    thermometer = np.sum([high(f"d{k}") for k in range(1, 8)], axis=0)
    found = []
    for start in np.nonzero(reset[:-1] & ~reset[1:])[0]:
        later = np.nonzero(reset[start + 1:])[0]
        if len(later) == 0:
            raise RecordError(f"the conversion that starts at {edges[start] * 1e9:.1f} ns has no final decision in the record")
        end = start + 1 + later[0]
        found.append(Found([*FORCED, *thermometer[start + 3:end + 1]], end - start - 2, start, end, edges[start],
                           edges[start + 1] - lead, edges[end] - lead, edges[start + 1:end] - lead))
    if len(found) != len(expected):
        raise RecordError(f"the record holds {len(found)} conversions where {len(expected)} were run")
    for number, (conversion, count) in enumerate(zip(found, expected), 1):
        if conversion.cycles != count:
            raise RecordError(f"conversion {number} at {conversion.started * 1e9:.1f} ns has {conversion.cycles + 1} loop cycles "
                              f"where {count + 1} were run")
        if number > 1 and conversion.reset != found[number - 2].end:
            raise RecordError(f"conversion {number} at {conversion.started * 1e9:.1f} ns does not follow the one before it")
    return found


def decisions(time, columns, level, cycles, lead=2e-9):
    """Each conversion's decisions m[0..P+1]."""
    return [found.decisions for found in conversions(time, columns, level, cycles, lead)]


def lock_cycles(time, columns, period, ramp, end, integrators=(1, 2), limit=5e-3, reference=None):
    """Cycles after the ramp until the output common modes stay within limit, and whether they do.

    Read as the settle bench reads it: in the middle of every phase from the ramp to end, the count
    runs from the ramp to the middle of the phase after the last reading outside. The second value
    says whether both readings of the window's last cycle are inside, so a count that reaches the end
    of the window, or a common mode inside in one phase alone, reads False. The common
    modes are taken from VCM, or from reference, which gives each integrator's common-mode error in
    phase 1 and phase 2 (the first and second half of a clock cycle), in volts.
    """
    half = period / 2
    instants = np.arange(half / 2, end, half)
    instants = instants[instants > ramp]
    if len(instants) == 0 or instants[-1] > time[-1]:
        raise RecordError(f"the record does not hold the window from {ramp * 1e9:.1f} to {end * 1e9:.1f} ns")
    phase = np.rint((instants - half / 2) / half).astype(int) % 2
    outside = np.zeros(len(instants), dtype=bool)
    for k in integrators:
        mode = (columns[f"x{k}p"] + columns[f"x{k}n"]) / 2 - columns["vcm"]
        target = 0.0 if reference is None else np.asarray(reference[k], dtype=float)[phase]
        outside |= ~(np.abs(np.interp(instants, time, mode) - target) < limit)
    if not outside.any():
        return 0.0, True
    last = instants[np.nonzero(outside)[0][-1]]
    return max(0.0, (last + half - ramp) / period), not outside[-2:].any()


def phase_modes(time, columns, period, cycle):
    """Each integrator's output common-mode error in the middle of phase 1 and phase 2 of a clock cycle, in volts."""
    instants = cycle * period + np.array([0.25, 0.75]) * period
    if instants[-1] > time[-1]:
        raise RecordError(f"the record ends before cycle {cycle}")
    return {k: np.interp(instants, time, (columns[f"x{k}p"] + columns[f"x{k}n"]) / 2 - columns["vcm"]) for k in (1, 2)}


def at(time, column, instant):
    """A recorded column at an instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"{instant * 1e9:.1f} ns lies outside the record")
    return float(np.interp(instant, time, column))


def results(time, columns, level):
    """The 16-bit DATA words that the logic presents at each VALID pulse, by the falling edge of CLK that registers them."""
    edges = falling_edges(time, columns["clk"], level)
    valid = np.interp(edges + 10e-9, time, columns["valid"]) > level
    words = {}
    for index in np.nonzero(valid)[0]:
        bits = [np.interp(edges[index] + 10e-9, time, columns[f"data{k}"]) > level for k in range(16)]
        word = sum(int(bit) << k for k, bit in enumerate(bits))
        words[int(index)] = word - 65536 if word & 0x8000 else word
    return words


def dc_error(inputs, codes, bits):
    """Largest error in LSB at the given resolution after end-point gain and offset removal.

    The end points are the lowest and highest inputs; the error of every input is returned too.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise ValueError(f"{len(inputs)} inputs and {len(codes)} codes: need three or more of each, as many codes as inputs")
    low, high = np.argmin(inputs), np.argmax(inputs)
    volts = codes * (FULL_SCALE / 2) / decimate.FULL_SCALE_CODE
    gain = (volts[high] - volts[low]) / (inputs[high] - inputs[low])
    corrected = inputs[low] + (volts - volts[low]) / gain
    errors = (corrected - inputs) / (FULL_SCALE / 2 ** bits)
    return float(np.max(np.abs(errors))), errors
