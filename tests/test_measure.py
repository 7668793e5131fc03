import numpy as np
import pytest

import synthetic
from wavstep import bench, measure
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
    # falling edge of cycle 7, at 375 ns, 2 ns early, and x1[0] before that of cycle 2, at 125 ns.
    record(tmp_path / "run.txt", 4, [0, 6, 0, 0, 5, 2, 7, 1, 0])
    time, columns = measure.read_columns(tmp_path / "run.txt", NAMES)
    found, = measure.conversions(time, columns, 0.6, 4)
    assert found.decisions == [*FORCED, 5, 2, 7, 1]
    assert (found.cycles, found.reset, found.end) == (4, 1, 7)
    assert found.final == pytest.approx(373e-9, abs=0.3e-9)
    assert found.first == pytest.approx(123e-9, abs=0.3e-9)
    assert found.started == pytest.approx(75e-9, abs=0.3e-9)
    assert len(found.loop) == 5
    assert found.loop[0] == pytest.approx(123e-9, abs=0.3e-9) and found.loop[-1] == pytest.approx(323e-9, abs=0.3e-9)
    assert measure.at(time, columns["d7"], found.final) == pytest.approx(0.0)
    assert measure.at(time, columns["d1"], found.final) == pytest.approx(1.2)
    with pytest.raises(measure.RecordError):
        measure.at(time, columns["d1"], time[-1] + 1e-9)


# BACK-TO-BACK RECORDS
def back_to_back(resets=3):
    """Three conversions after the power-up: P = 4, then P = 6, then P = 4, with known decisions."""
    plan = [(0.1, 4, [5, 2, 7, 1]), (-0.2, 6, [1, 2, 3, 4, 5, 6]), (0.3, 4, [6, 6, 0, 3])]
    return plan, synthetic.schedule(resets, plan)


def test_back_to_back_conversions_are_read_in_order_with_their_own_cycles():
    plan, cycles = back_to_back()
    time, columns = synthetic.columns(cycles)
    found = measure.conversions(time, columns, 0.6, [4, 6, 4])
    assert [conversion.decisions for conversion in found] == [[*FORCED, *codes] for _, _, codes in plan]
    assert [conversion.cycles for conversion in found] == [4, 6, 4]
    # Reset cycles 0 to 2, then the first conversion's reset cycle 3; each next reset cycle reads the
    # final decision of the one before.
    assert [(conversion.reset, conversion.end) for conversion in found] == [(3, 9), (9, 17), (17, 23)]
    assert found[1].started == pytest.approx(9.5 * 50e-9, abs=0.3e-9)
    assert [len(conversion.loop) for conversion in found] == [5, 7, 5]


def test_a_back_to_back_record_must_hold_the_conversions_that_were_run():
    _, cycles = back_to_back()
    time, columns = synthetic.columns(cycles)
    for wrong in ([4, 6], [4, 6, 4, 4], [4, 4, 4], [6, 6, 4], 4):
        with pytest.raises(measure.RecordError):
            measure.conversions(time, columns, 0.6, wrong)


def test_a_record_cut_inside_a_conversion_fails():
    _, cycles = back_to_back()
    time, columns = synthetic.columns(cycles)
    cut = time < 20.2 * 50e-9
    with pytest.raises(measure.RecordError, match="no final decision"):
        measure.conversions(time[cut], {name: column[cut] for name, column in columns.items()}, 0.6, [4, 6, 4])


def test_conversions_with_a_reset_cycle_between_them_are_not_back_to_back():
    plan, cycles = back_to_back()
    cycles.insert(10, synthetic.Cycle(True, u=-0.2))
    time, columns = synthetic.columns(cycles)
    with pytest.raises(measure.RecordError, match="does not follow"):
        measure.conversions(time, columns, 0.6, [4, 6, 4])


def test_data_words_are_read_by_the_edge_that_presents_them():
    plan, cycles = back_to_back()
    time, columns = synthetic.columns(cycles)
    words = measure.results(time, columns, 0.6)
    assert sorted(words) == [9, 17, 23]
    assert words[17] == cycles[17].word and words[17] < 0 < words[9]


def test_a_record_with_a_value_that_is_not_a_number_fails(tmp_path):
    _, cycles = back_to_back()
    time, columns = synthetic.columns(cycles)
    columns["x1p"][100] = np.nan
    synthetic.write(tmp_path / "run.txt", time, columns)
    with pytest.raises(measure.RecordError):
        measure.read_columns(tmp_path / "run.txt", bench.COLUMNS)


# COMMON-MODE LOCK
def settling_modes(cycles=12, step=0.5e-9):
    """x1's common mode 40 mV high until 260 ns and then 3 mV high, x2's 12 mV low in phase 1 and
    -2 mV in phase 2 from 160 ns, both against a VCM of 0.6 V."""
    time = np.arange(0, cycles * 50e-9, step)
    phase1 = (time % 50e-9) < 25e-9
    first = np.where(time < 260e-9, 0.040, 0.003)
    second = np.where(time < 160e-9, -0.030, np.where(phase1, -0.012, -0.002))
    columns = {"vcm": np.full(len(time), 0.6)}
    for k, mode in ((1, first), (2, second)):
        columns[f"x{k}p"] = 0.6 + mode + 0.1
        columns[f"x{k}n"] = 0.6 + mode - 0.1
    return time, columns


def test_lock_counts_cycles_from_the_ramp_to_the_phase_after_the_last_reading_outside():
    time, columns = settling_modes()
    # x1: the last reading outside is the middle of phase 2 of cycle 4, at 237.5 ns, so the count runs
    # to 262.5 ns, 4.85 cycles after a 20 ns ramp.
    count, locked = measure.lock_cycles(time, columns, 50e-9, 20e-9, 550e-9, (1,))
    assert count == pytest.approx(4.85, abs=1e-9) and locked
    # x2 stays 12 mV off in phase 1, so it never locks, and the count is the window's.
    count, locked = measure.lock_cycles(time, columns, 50e-9, 20e-9, 550e-9, (2,))
    assert count == pytest.approx((512.5e-9 + 25e-9 - 20e-9) / 50e-9) and not locked
    count, locked = measure.lock_cycles(time, columns, 50e-9, 20e-9, 550e-9)
    assert not locked


def test_lock_against_settled_common_modes_keeps_each_phase_and_sign():
    time, columns = settling_modes()
    settled = {1: [0.003, 0.003], 2: [-0.012, -0.002]}
    count, locked = measure.lock_cycles(time, columns, 50e-9, 20e-9, 550e-9, (2,), reference=settled)
    # x2 reaches its settled modes at 160 ns; the last reading outside is at 137.5 ns.
    assert count == pytest.approx((137.5e-9 + 25e-9 - 20e-9) / 50e-9) and locked
    for wrong in ({1: settled[1], 2: [-0.002, -0.012]}, {1: settled[1], 2: [0.012, 0.002]}):
        assert not measure.lock_cycles(time, columns, 50e-9, 20e-9, 550e-9, (2,), reference=wrong)[1]
    modes = measure.phase_modes(time, columns, 50e-9, 10)
    assert modes[2] == pytest.approx([-0.012, -0.002]) and modes[1] == pytest.approx([0.003, 0.003])
    assert measure.lock_cycles(time, columns, 50e-9, 20e-9, 550e-9, reference=modes)[0] == pytest.approx(4.85)


def test_lock_that_starts_inside_counts_nothing_and_a_short_record_fails():
    time, columns = settling_modes()
    for k in (1, 2):
        columns[f"x{k}p"] = columns[f"x{k}n"] = columns["vcm"] + 0.001
    assert measure.lock_cycles(time, columns, 50e-9, 20e-9, 550e-9) == (0.0, True)
    with pytest.raises(measure.RecordError):
        measure.lock_cycles(time, columns, 50e-9, 20e-9, 700e-9)
    with pytest.raises(measure.RecordError):
        measure.phase_modes(time, columns, 50e-9, 12)
