import numpy as np
import pytest

from wavstep import measure
from wavstep.loop import FORCED

NAMES = ["clk", "reset", *(f"d{k}" for k in range(1, 8))]


def record(path, cycles, thermometer, period=50e-9, step=0.5e-9, level=1.2):
    """A synthetic wrdata file: one idle reset cycle, one conversion of P + 1 loop cycles, then a reset cycle."""
    pattern = [1, 1] + [0] * (cycles + 1) + [1, 1]
    time = np.arange(0, len(pattern) * period, step)
    index = np.minimum((time // period).astype(int), len(pattern) - 1)
    clock = np.where((time % period) < period / 2, level, 0.0)
    # The reset control changes on each falling edge, to the value of the next cycle.
    reset = np.array([pattern[k] if (t % period) < period / 2 else pattern[min(k + 1, len(pattern) - 1)] for t, k in zip(time, index)]) * level
    codes = np.array([thermometer[min(k, len(thermometer) - 1)] for k in index])
    columns = [clock, reset, *[(codes >= bit) * level for bit in range(1, 8)]]
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.6e} {column[row]:.6e}" for column in columns) + "\n")


def test_decisions_are_read_in_order(tmp_path):
    cycles = 4
    # Cycle k holds the code decided in its phase 1; the conversion's reset cycle is cycle 1.
    thermometer = [0, 6, 0, 0, 5, 2, 7, 1, 0]
    record(tmp_path / "run.txt", cycles, thermometer)
    time, columns = measure.read_columns(tmp_path / "run.txt", NAMES)
    found = measure.decisions(time, columns, 0.6, cycles)
    assert found == [[*FORCED, 5, 2, 7, 1]]


def test_a_wrong_cycle_count_fails(tmp_path):
    record(tmp_path / "run.txt", 4, [3] * 9)
    time, columns = measure.read_columns(tmp_path / "run.txt", NAMES)
    with pytest.raises(measure.RecordError):
        measure.decisions(time, columns, 0.6, 5)


def test_missing_truncated_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.RecordError):
        measure.read_columns(tmp_path / "absent.txt", NAMES)
    record(tmp_path / "run.txt", 4, [3] * 9)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:-1] + [lines[-1][: len(lines[-1]) // 2]]) + "\n")
    with pytest.raises(measure.RecordError):
        measure.read_columns(tmp_path / "cut.txt", NAMES)
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:5] + ["0.1 nan? 3"] + lines[5:]) + "\n")
    with pytest.raises(measure.RecordError):
        measure.read_columns(tmp_path / "garbled.txt", NAMES)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.RecordError):
        measure.read_columns(tmp_path / "empty.txt", NAMES)


def test_dc_error_removes_gain_and_offset_and_finds_the_worst_either_way():
    inputs = np.array([-0.5, -0.25, 0.0, 0.25, 0.5])
    lsb = 1.2 / 2**10
    bent = np.array([0, 1.5 * lsb, -0.5 * lsb, 0.2 * lsb, 0])
    volts = 1.02 * (inputs + bent) + 0.003
    codes = np.round(volts / 0.6 * 32768)
    worst, errors = measure.dc_error(inputs, codes, 10)
    assert worst == pytest.approx(1.5, abs=0.03)
    assert errors[1] == pytest.approx(1.5, abs=0.03)
    flipped, _ = measure.dc_error(inputs[::-1], codes[::-1], 10)
    assert flipped == pytest.approx(worst)
    negative = np.round(1.02 * (inputs - bent) / 0.6 * 32768)
    assert measure.dc_error(inputs, negative, 10)[0] == pytest.approx(1.5, abs=0.03)
    assert measure.dc_error(inputs, codes, 12)[0] == pytest.approx(6.0, abs=0.12)


def test_dc_error_refuses_unequal_lists():
    with pytest.raises(ValueError):
        measure.dc_error([0.1, 0.2, 0.3], [1, 2], 10)


def test_final_decision_instant_is_in_the_next_reset_cycle(tmp_path):
    # Cycle 1 is the conversion's reset cycle, so with P = 4 the final decision is read before the
    # falling edge of cycle 7, at 375 ns, 2 ns early.
    record(tmp_path / "run.txt", 4, [0, 6, 0, 0, 5, 2, 7, 1, 0])
    time, columns = measure.read_columns(tmp_path / "run.txt", NAMES)
    (found, instant), = measure.conversions(time, columns, 0.6, 4)
    assert found == [*FORCED, 5, 2, 7, 1]
    assert instant == pytest.approx(373e-9, abs=0.3e-9)
    assert measure.at(time, columns["d7"], instant) == pytest.approx(0.0)
    assert measure.at(time, columns["d1"], instant) == pytest.approx(1.2)
    with pytest.raises(measure.RecordError):
        measure.at(time, columns["d1"], time[-1] + 1e-9)
