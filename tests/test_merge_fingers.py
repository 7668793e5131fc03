import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[tuple(words[1:5])] = dict(w.split("=") for w in words[6:])
    return found


def test_fingers_become_one_device_with_summed_areas(tmp_path):
    ports, groups, others = merge_fingers.merge(CASES / "fingers_flat.spice", CASES / "fingers_schematic.spice", "block")
    out = tmp_path / "block.spice"
    merge_fingers.write(out, "block", ports, groups, others)
    text = out.read_text()
    assert ".subckt block VSS A OUT" in text
    found = devices(out)
    assert len(found) == 2
    # reference orientation: drain on the alphabetically first net, OUT before S
    merged = found[("OUT", "G", "S", "VSS")]
    assert float(merged["w"]) == pytest.approx(6e-6)
    assert merged["ng"] == "3"
    assert float(merged["ad"]) == pytest.approx(1e-12 + 3e-12 + 1e-12)
    assert float(merged["as"]) == pytest.approx(2e-12 + 2e-12 + 2e-12)
    assert float(merged["pd"]) == pytest.approx(4e-6 + 12e-6 + 4e-6)
    assert float(merged["ps"]) == pytest.approx(8e-6 + 8e-6 + 8e-6)
    alone = found[("S", "A", "VSS", "VSS")]
    assert alone["ng"] == "1" and float(alone["w"]) == pytest.approx(4e-6)
    assert "C0 OUT VSS 1.5f" in text


def test_a_garbled_or_incomplete_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "fingers_flat.spice").read_text().replace("ad=1p", "ad=1q?", 1))
    with pytest.raises(ValueError):
        merge_fingers.merge(garbled, CASES / "fingers_schematic.spice", "block")
    strange = tmp_path / "strange.spice"
    strange.write_text((CASES / "fingers_flat.spice").read_text().replace("C0 OUT", "L0 OUT", 1))
    with pytest.raises(SystemExit):
        merge_fingers.merge(strange, CASES / "fingers_schematic.spice", "block")
    with pytest.raises(SystemExit):
        merge_fingers.merge(CASES / "fingers_flat.spice", CASES / "fingers_schematic.spice", "other")
    lacking = tmp_path / "schematic.spice"
    lacking.write_text(".subckt block VSS A OUT EXTRA\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.merge(CASES / "fingers_flat.spice", lacking, "block")
