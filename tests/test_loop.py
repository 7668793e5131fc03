import numpy as np
import pytest

from wavstep import decimate, loop

INPUTS = (-0.4908, -0.243, 0.0095, 0.263, 0.4908)
LSB = {16: 1.2 / 2**10, 32: 1.2 / 2**12}


def test_weight_energy_matches_the_plan():
    assert decimate.weight_energy(16) == 70584
    assert decimate.weight_energy(32) == 1953776


def test_thresholds_are_the_flash_levels():
    assert loop.thresholds() == pytest.approx([-0.2571429, -0.1714286, -0.0857143, 0, 0.0857143, 0.1714286, 0.2571429])


def test_conversion_has_p_plus_two_decisions_with_two_forced():
    for cycles in (16, 32):
        found = loop.convert(0.1, cycles)
        assert len(found) == cycles + 2
        assert list(found[:2]) == [4, 3]


@pytest.mark.parametrize("cycles", [16, 32])
def test_five_inputs_convert_within_the_ideal_error(cycles):
    # The ideal loop gives up to 0.28 LSB (10 bits) and 0.19 LSB (12 bits) on these inputs.
    for u in INPUTS:
        error = (decimate.estimate(loop.convert(u, cycles)) - u) / LSB[cycles]
        assert abs(error) < 0.3


def test_code_has_the_input_sign_and_scale():
    # 20 codes is a third of an LSB at 10 bits, above the ideal loop's own error.
    assert decimate.code(loop.convert(0.263, 16)) == pytest.approx(0.263 / 0.6 * 32768, abs=20)
    assert decimate.code(loop.convert(-0.263, 16)) == pytest.approx(-0.263 / 0.6 * 32768, abs=20)


def test_a_halved_coefficient_or_a_shifted_cycle_is_caught():
    u = 0.263
    halved = decimate.estimate(loop.convert(u, 16, b1=0.25))
    assert abs(halved - u) > 100 * LSB[16]
    found = list(loop.convert(u, 16))
    shifted = decimate.estimate([found[0], *found[:-1]])
    assert abs(shifted - u) > 2 * LSB[16]


# Listed miss at P = 32: in 12-bit LSB the ideal loop steps by 0.72 LSB at -489.8 and +489.75 mV and
# by 0.58 LSB at +262.65 mV, within 2 mV of the inputs. P = 16 passes with 0.47 LSB at most.
@pytest.mark.parametrize("cycles", [16, pytest.param(32, marks=pytest.mark.xfail(
    strict=True, reason="design review R12: steps of 0.58 to 0.72 LSB at 12 bits within 2 mV of three inputs at P = 32"))])
def test_no_large_step_near_the_bench_inputs(cycles):
    # Design review R1: a small gain or offset difference must not move a code by a whole step.
    for centre in INPUTS:
        inputs = np.linspace(centre - 0.002, centre + 0.002, 81)
        codes = np.array([decimate.estimate(loop.convert(u, cycles)) for u in inputs])
        assert np.max(np.abs(np.diff(codes))) < 0.5 * LSB[cycles]


def test_reference_error_moves_the_top_code_by_its_share():
    # Design review R3: VREF at the DACs 0.55 % low moves a code near +0.519 V by 2.4 LSB at 10 bits.
    # Averaged over +-3 mV so that the staircase of the ideal transfer cancels.
    inputs = np.linspace(0.516, 0.522, 121)
    shifts = [decimate.estimate(loop.convert(u, 16, vref=0.6 * (1 - 0.0055))) - decimate.estimate(loop.convert(u, 16)) for u in inputs]
    assert np.mean(shifts) / LSB[16] == pytest.approx(2.4, abs=0.2)


@pytest.mark.parametrize("cycles, first, second", [(32, 2.16, 0.32), (16, 2.29, 0.63)])
def test_ota_offsets_refer_to_the_input_by_their_factors(cycles, first, second):
    # Design review R5: 1 mV at each OTA, averaged over inputs so that quantization cancels.
    inputs = np.linspace(-0.4, 0.4, 401)
    base = np.array([decimate.estimate(loop.convert(u, cycles)) for u in inputs])
    one = np.array([decimate.estimate(loop.convert(u, cycles, offset1=1e-3)) for u in inputs])
    two = np.array([decimate.estimate(loop.convert(u, cycles, offset2=1e-3)) for u in inputs])
    assert np.mean(one - base) * 1e3 == pytest.approx(first, abs=0.05)
    assert np.mean(two - base) * 1e3 == pytest.approx(second, abs=0.03)


def test_garbled_decisions_are_refused():
    with pytest.raises(ValueError):
        decimate.code([4, 3, 8, 2])
    with pytest.raises(ValueError):
        decimate.code([4, 3])


@pytest.mark.parametrize("cycles", [16, 32])
@pytest.mark.parametrize("u", [0.263, -0.4908, 0.0012, -0.0007])
def test_residue_gives_the_input_exactly(cycles, u):
    # The decisions alone leave up to half an LSB of quantization error; the final x2 removes it.
    decisions, x2 = loop.run(u, cycles)
    assert decimate.from_residue(decisions, x2) == pytest.approx(u, abs=1e-9)
    assert abs(decimate.estimate(decisions) - u) > 1e-6


@pytest.mark.parametrize("cycles, first, second", [(16, 2.25, 0.5147), (32, 2.125, 0.2538)])
def test_residue_refers_the_ota_offsets_by_their_factors(cycles, first, second):
    # Read from the residue, 1 mV at OTA1 or OTA2 moves the result by exactly its factor at every input.
    for u in (-0.3, 0.0, 0.2):
        base = decimate.from_residue(*loop.run(u, cycles))
        one = decimate.from_residue(*loop.run(u, cycles, offset1=1e-3))
        two = decimate.from_residue(*loop.run(u, cycles, offset2=-1e-3))
        assert (one - base) * 1e3 == pytest.approx(first, abs=1e-4)
        assert (two - base) * 1e3 == pytest.approx(-second, abs=1e-4)


def test_residue_refuses_a_missing_x2_or_garbled_decisions():
    decisions, _ = loop.run(0.1, 16)
    for x2 in (None, float("nan")):
        with pytest.raises(ValueError):
            decimate.from_residue(decisions, x2)
    with pytest.raises(ValueError):
        decimate.from_residue([4, 3, 9, 2], 0.0)
