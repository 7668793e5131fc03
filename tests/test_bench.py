import os

import pytest

from wavstep import bench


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
