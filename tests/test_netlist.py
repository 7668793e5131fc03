from pathlib import Path

import pytest

from wavstep import netlist

CASE = Path(__file__).parent / "cases/integrator_caps.spice"


def sides():
    return netlist.sides(netlist.flatten(CASE.read_text(), "integrator_case"), lambda leaf: leaf.parameters["c"])


def test_islands_hold_the_summing_node_and_both_top_plates():
    island = netlist.islands(netlist.flatten(CASE.read_text(), "integrator_case"))
    assert island == {"P": {"SUMP", "TSP", "TDP"}, "N": {"SUMN", "TSN", "TDN"}}


def test_couplings_to_the_other_side_count_against_their_kind():
    # P side: 5 fF to OUTN, 10 fF to BOTN and 3 fF to BN2 each move the other way, 20 fF of wire
    # and 1 fF to the other island are the rest.
    side_p, side_n = sides()
    assert side_p.ci == pytest.approx(4e-12 - 5e-15)
    assert side_p.cs == pytest.approx(2e-12 - 10e-15)
    assert side_p.units[1] == pytest.approx(0.3e-12 - 3e-15)
    assert side_p.units[0] == pytest.approx(0.3e-12)
    assert side_p.cp == pytest.approx(20e-15 + 1e-15 + 2 * (5e-15 + 10e-15 + 3e-15))
    # N side sees only its own capacitors and the 1 fF between the islands.
    assert side_n.ci == pytest.approx(4e-12)
    assert side_n.cs == pytest.approx(2e-12)
    assert side_n.cp == pytest.approx(1e-15)
    assert side_n.units == pytest.approx([0.3e-12] * 7)


def test_missing_subcircuit_and_garbled_value_are_refused():
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(CASE.read_text(), "nothere")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(CASE.read_text().replace("CIP SUMP OUTP 4p", "CIP SUMP OUTP four"), "integrator_case")


def test_an_integrator_without_its_dac_is_refused():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("XRP3"))
    with pytest.raises(netlist.NetlistError):
        netlist.sides(netlist.flatten(text, "integrator_case"), lambda leaf: leaf.parameters["c"])
