import numpy as np
import pytest

from wavstep import decimate, loop, model, spectrum

INPUTS = (-0.243, 0.4908, 0.0095, -0.4908, 0.263)
LSB16 = 2 * decimate.FULL_SCALE_CODE / 2 ** 10


def run(tmp_path, parameters, stimulus, name="run", noise=False):
    conversions, _ = model.run(parameters, stimulus, tmp_path, name, noise)
    return conversions


def test_ideal_model_decides_as_the_floating_point_loop(tmp_path):
    steps = [(u, fine) for fine in (0, 1) for u in INPUTS]
    for (u, fine), found in zip(steps, run(tmp_path, model.ideal(), model.levels(steps))):
        decisions, x2 = loop.run(u, 32 if fine else 16)
        assert found.decisions == list(decisions)
        assert found.x2_final == pytest.approx(x2, abs=1e-8)


@pytest.mark.parametrize("cycles", [16, 32])
def test_noiseless_model_matches_the_floating_point_snr(tmp_path, cycles):
    bin, stimulus = model.tone_record(cycles)
    found = model.spectrum_of(run(tmp_path, model.ideal(), stimulus), bin)
    instants = model.sample_instants(cycles, model.CONVERSIONS)
    frequency = stimulus["tone_frequency"]
    reference = [decimate.code(loop.convert(model.AMPLITUDE * np.sin(2 * np.pi * frequency * t), cycles)) for t in instants]
    expected = spectrum.analyse(np.array(reference) * loop.VREF / decimate.FULL_SCALE_CODE, bin, model.CONVERSIONS)
    # The plan's ideal loop gives 63.8 dB at P = 16 and 79.2 dB at P = 32.
    assert expected.sndr_db == pytest.approx({16: 63.8, 32: 79.2}[cycles], abs=0.3)
    assert found.sndr_db == pytest.approx(expected.sndr_db, abs=1.0)
    assert found.amplitude == pytest.approx(expected.amplitude, rel=1e-3)


def test_halved_sampling_capacitor_halves_the_tone(tmp_path):
    bin, stimulus = model.tone_record(16)
    parameters = {**model.ideal(), "int1_cs_p": 1e-12, "int1_cs_n": 1e-12}
    found = model.spectrum_of(run(tmp_path, parameters, stimulus), bin)
    whole = model.spectrum_of(run(tmp_path, model.ideal(), stimulus, "whole"), bin)
    assert found.amplitude / whole.amplitude == pytest.approx(0.5, rel=1e-2)


def test_one_dac_unit_moves_the_differential_level_by_half_of_it(tmp_path):
    # Design review R6: the two sides average, so 0.1 % more on P unit 1 alone moves x2 as half of
    # the same on both sides, and the N side's unit does the same.
    steps = [(0.1177, 0)]
    base = run(tmp_path, model.ideal(), model.levels(steps), "base")[0]
    shifted = {}
    for name, units in (("p", ["dac1_p1"]), ("n", ["dac1_n1"]), ("both", ["dac1_p1", "dac1_n1"])):
        parameters = model.ideal()
        for unit in units:
            parameters[unit] *= 1.001
        found = run(tmp_path, parameters, model.levels(steps), name)[0]
        assert found.decisions == base.decisions
        shifted[name] = found.x2_final - base.x2_final
    assert abs(shifted["both"]) > 1e-5
    assert shifted["p"] == pytest.approx(shifted["both"] / 2, rel=0.01)
    assert shifted["n"] == pytest.approx(shifted["both"] / 2, rel=0.01)


def test_reset_residue_carries_the_floating_point_memory(tmp_path):
    # Design review R14: 0.12 of x1 left after +0.4908 V moves +0.0095 V by 16.6 LSB at P = 16.
    alone = decimate.code(loop.convert(0.0095, 16))
    after = decimate.code(loop.convert(0.0095, 16, start=(0.12 * loop.final_x1(0.4908, 16), 0.0)))
    assert (after - alone) / LSB16 == pytest.approx(16.6, abs=0.1)
    parameters = {**model.ideal(), "int1_reset_residue": 0.12}
    found = run(tmp_path, parameters, model.levels([(0.4908, 0), (0.0095, 0), (0.0095, 0)]))
    assert decimate.code(found[1].decisions) == after
    # Memory of 0.12 times the little x1 that +0.0095 V leaves moves the third by far less.
    assert abs(decimate.code(found[2].decisions) - alone) < 2 * LSB16


def test_missing_parameter_stops_the_run(tmp_path):
    parameters = model.ideal()
    del parameters["int2_ota_e7"]
    with pytest.raises(model.ModelError):
        run(tmp_path, parameters, model.levels([(0.1, 0)]))


def test_truncated_or_garbled_record_is_refused(tmp_path):
    run(tmp_path, model.ideal(), model.levels([(0.1, 0), (0.2, 1)]))
    path = tmp_path / "run.txt"
    lines = path.read_text().splitlines()
    path.write_text(lines[0] + "\n")
    with pytest.raises(model.ModelError):
        model.read_record(path, [16, 32])
    path.write_text(lines[0] + "\n" + lines[1].replace(" ", " x", 1) + "\n")
    with pytest.raises(model.ModelError):
        model.read_record(path, [16, 32])
    path.write_text(lines[0] + "\n" + lines[1] + "\n")
    with pytest.raises(model.ModelError):
        model.read_record(path, [16, 16])
