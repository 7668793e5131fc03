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
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


def falling_edges(time, clock, level):
    below = clock < level
    found = np.nonzero(~below[:-1] & below[1:])[0]
    return np.array([time[k] + (time[k + 1] - time[k]) * (clock[k] - level) / (clock[k] - clock[k + 1]) for k in found])


def conversions(time, columns, level, cycles, lead=2e-9):
    """Each conversion's decisions m[0..P+1] and the instant at which its final decision is read.

    Decisions are read just before the falling edges of CLK. A cycle whose reset control is high
    before its falling edge is a reset cycle. The last reset cycle before a loop cycle starts a
    conversion, whose final decision is read in the next reset cycle. The forced decisions n = 0
    and n = 1 are taken from the logic's rule.
    """
    edges = falling_edges(time, columns["clk"], level)
    if len(edges) == 0:
        raise RecordError("the record has no falling clock edge")

    def high(name):
        return np.interp(edges - lead, time, columns[name]) > level

    reset = high("reset")
    thermometer = np.sum([high(f"d{k}") for k in range(1, 8)], axis=0)
    found = []
    for start in range(len(edges) - 1):
        if not (reset[start] and not reset[start + 1]):
            continue
        end = start + cycles + 2
        if end >= len(edges):
            break
        if np.any(reset[start + 1:end]) or not reset[end]:
            raise RecordError(f"the conversion that starts at {edges[start] * 1e9:.1f} ns does not have {cycles + 1} loop cycles")
        found.append(([*FORCED, *thermometer[start + 3:end + 1]], edges[end] - lead))
    return found


def decisions(time, columns, level, cycles, lead=2e-9):
    """Each conversion's decisions m[0..P+1]."""
    return [found for found, _ in conversions(time, columns, level, cycles, lead)]


def at(time, column, instant):
    """A recorded column at an instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"{instant * 1e9:.1f} ns lies outside the record")
    return float(np.interp(instant, time, column))


def results(time, columns, level):
    """The 16-bit DATA words that the logic presents at each VALID pulse."""
    edges = falling_edges(time, columns["clk"], level)
    valid = np.interp(edges + 10e-9, time, columns["valid"]) > level
    words = []
    for edge in edges[valid]:
        bits = [np.interp(edge + 10e-9, time, columns[f"data{k}"]) > level for k in range(16)]
        word = sum(int(bit) << k for k, bit in enumerate(bits))
        words.append(word - 65536 if word & 0x8000 else word)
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
