import os
import re

import numpy as np
import pytest

import synthetic
from wavstep import bench, decimate, measure


def test_solver_line_is_kept_or_dropped():
    body = bench.deck_body(bench.ROOT / "benches/convert.sp", fine=0, u=0.1)
    assert bench.LOOSE in bench.solver(body, tight=False)
    assert bench.LOOSE not in bench.solver(body, tight=True)


def test_a_deck_without_its_solver_line_fails():
    with pytest.raises(SystemExit):
        bench.solver("* no solver line here", tight=False)
    with pytest.raises(SystemExit):
        bench.solver(f"{bench.LOOSE}\n{bench.LOOSE}", tight=True)


def test_parameters_are_replaced_once_and_missing_ones_fail():
    body = bench.deck_body(bench.ROOT / "benches/convert.sp", fine=1, u=-0.243)
    assert ".param fine=1" in body and ".param u=-0.243" in body
    with pytest.raises(SystemExit):
        bench.deck_body(bench.ROOT / "benches/convert.sp", absent=1)


def test_a_missing_or_stale_layout_fails(tmp_path):
    script = tmp_path / "block.tcl"
    layout = tmp_path / "block.gds"
    extracted = tmp_path / "block.spice"
    script.write_text("# script\n")
    with pytest.raises(SystemExit):
        bench.check_layout(script, layout, extracted)
    layout.write_text("layout")
    extracted.write_text("netlist")
    now = script.stat().st_mtime
    os.utime(script, (now + 10, now + 10))
    with pytest.raises(SystemExit):
        bench.check_layout(script, layout, extracted)
    os.utime(layout, (now + 20, now + 20))
    with pytest.raises(SystemExit):
        bench.check_layout(script, layout, extracted)
    os.utime(extracted, (now + 30, now + 30))
    bench.check_layout(script, layout, extracted)
    extracted.unlink()
    with pytest.raises(SystemExit):
        bench.check_layout(script, layout, extracted)


# BACK-TO-BACK DECKS
def evaluate(expression, **names):
    """A brace expression of a generated source, with SPICE scales, as a number."""
    text = re.sub(r"(\d)n\b", r"\1e-9", expression.strip("{}"))
    return eval(text, {}, names)


def levels_in_time(body, source, names):
    """The points of a deck source's pwl, evaluated."""
    points = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", body)[1]
    words = re.findall(r"\{[^}]*\}|\S+", points)
    values = [evaluate(word, **names) for word in words]
    return np.array(values[0::2]), np.array(values[1::2])


def test_each_input_moves_in_its_own_reset_cycle_and_fine_follows():
    plan = [bench.Step(0.0095, 0, judged=False), bench.Step(-0.4908, 1), bench.Step(0.263, 1)]
    body = bench.plan_body(plan, tight=False, resets=4)
    assert ".param cycles=86" in body and ".param resets=4" in body
    period, ramp = 50e-9, 20e-9
    names = {"vdd": 1.2, "vddd": 1.2, "ramp": ramp, "period": period, "first": 4 * period}
    starts = [4, 4 + 18, 4 + 18 + 34]
    for source, wanted in (("vinp", [0.6 + step.u / 2 for step in plan]), ("vinn", [0.6 - step.u / 2 for step in plan]),
                           ("vfine", [1.2 * step.fine for step in plan])):
        time, value = levels_in_time(body, source, names)
        assert np.all(np.diff(time) > 0)
        for k, start in enumerate(starts):
            # Held from the end of the reset cycle's first nanoseconds to the next reset cycle
            inside = np.interp(np.linspace(start + 0.1, starts[k + 1] + 0.01 if k + 1 < len(starts) else start + 40, 50) * period,
                               time, value)
            assert inside == pytest.approx(wanted[k], abs=1e-12)
        # The move itself lies in the first 3 ns of the reset cycle, before the falling edge of CLK.
        for k, start in enumerate(starts[1:], 1):
            moving = time[(time > start * period - 1e-12) & (time < (start + 0.5) * period)]
            if wanted[k] != wanted[k - 1]:
                assert len(moving) == 2 and moving[-1] - start * period <= 3e-9


def test_a_deck_without_one_source_line_fails():
    body = bench.deck_body(bench.ROOT / "benches/convert.sp", cycles=36)
    with pytest.raises(SystemExit):
        bench.held_levels(body.replace("vinp inp_source", "* vinp"), "vinp", ["{0}", "{1}"], [18, 18])


def test_deck_parameters_are_read_with_their_scale():
    body = bench.deck_body(bench.ROOT / "benches/convert.sp", resets=7)
    assert bench.parameter(body, "period") == pytest.approx(50e-9)
    assert bench.parameter(body, "ramp") == pytest.approx(20e-9)
    assert bench.parameter(body, "resets") == 7
    with pytest.raises(SystemExit):
        bench.parameter(body, "first")


def recorded(folder, cycles, plan, resets, power="1.65"):
    """A run folder as a convert deck leaves it."""
    folder.mkdir(exist_ok=True)
    (folder / "convert.sp").write_text(bench.plan_body(plan, tight=False, resets=resets))
    time, values = synthetic.columns(cycles)
    synthetic.write(folder / "conversions.txt", time, values)
    return f"Circuit: * convert\nvdda_mw = {power}\n"


RECORD_PLAN = [(0.1, 4, [5, 2, 7, 1]), (-0.2, 6, [1, 2, 3, 4, 5, 6]), (0.3, 4, [6, 6, 0, 3])]
STEPS = [bench.Step(0.1, 0), bench.Step(-0.2, 1), bench.Step(0.3, 0)]


def test_a_record_of_several_conversions_gives_codes_words_and_residues(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.Step, "cycles", property(lambda step: 6 if step.fine else 4))
    cycles = synthetic.schedule(3, RECORD_PLAN, x1_end=0.3, x1_left=0.12)
    log = recorded(tmp_path, cycles, STEPS, 3)
    record = bench.Record(tmp_path, log, 1.2, STEPS, (60.0, 50.0))
    assert [run.code for run in record.conversions] == [decimate.code([4, 3, *codes]) for _, _, codes in RECORD_PLAN]
    assert [run.word for run in record.conversions] == [run.code for run in record.conversions]
    assert bench.mismatches(record.conversions, [record]) == 0
    assert record.conversions[0].x1_left_pct is None
    # 12 % of x1 = 0.3 V is left at the start of each later conversion.
    assert [run.x1_left_pct for run in record.conversions[1:]] == pytest.approx([12.0, 12.0], abs=1e-6)
    assert record.conversions[1].x1_start == pytest.approx(0.036, abs=1e-9)
    assert record.conversions[2].x1_end == pytest.approx(0.3, abs=1e-9)
    assert record.power_mw == pytest.approx(1.65)
    assert record.cycles == pytest.approx(3 + 6 + 8 + 6 + 0.8)
    assert record.lock[0] == (0.0, True)


def test_a_record_whose_input_moves_late_or_whose_words_differ_fails_or_counts(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.Step, "cycles", property(lambda step: 6 if step.fine else 4))
    cycles = synthetic.schedule(3, RECORD_PLAN)
    # The second input reaches the pins one cycle late, in the first loop cycle.
    cycles[9].u = cycles[10].u = 0.1
    log = recorded(tmp_path / "late", cycles, STEPS, 3)
    with pytest.raises(measure.RecordError, match="input"):
        bench.Record(tmp_path / "late", log, 1.2, STEPS, (1.0, 1.0))
    cycles = synthetic.schedule(3, RECORD_PLAN)
    cycles[17].word += 1
    cycles[5].word = 77
    log = recorded(tmp_path / "words", cycles, STEPS, 3)
    record = bench.Record(tmp_path / "words", log, 1.2, STEPS, (1.0, 1.0))
    assert bench.mismatches(record.conversions, [record]) == 2


def test_a_garbled_cut_or_misplaced_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.Step, "cycles", property(lambda step: 6 if step.fine else 4))
    cycles = synthetic.schedule(3, RECORD_PLAN)
    log = recorded(tmp_path, cycles, STEPS, 3)
    lines = (tmp_path / "conversions.txt").read_text().splitlines()
    (tmp_path / "conversions.txt").write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    with pytest.raises(measure.RecordError):
        bench.Record(tmp_path, log, 1.2, STEPS, (1.0, 1.0))
    (tmp_path / "conversions.txt").write_text("\n".join(lines[:50] + ["0.1 0.2 x"] + lines[50:]) + "\n")
    with pytest.raises(measure.RecordError):
        bench.Record(tmp_path, log, 1.2, STEPS, (1.0, 1.0))
    # The deck says four reset cycles, the record holds three.
    log = recorded(tmp_path, cycles, STEPS, 4)
    with pytest.raises(measure.RecordError, match="reset cycles"):
        bench.Record(tmp_path, log, 1.2, STEPS, (1.0, 1.0))
    log = recorded(tmp_path, cycles, STEPS, 3, power="nan")
    with pytest.raises(SystemExit):
        bench.Record(tmp_path, log, 1.2, STEPS, (1.0, 1.0))
    with pytest.raises(SystemExit):
        bench.Record(tmp_path, "vdda_current = 1\n", 1.2, STEPS, (1.0, 1.0))
