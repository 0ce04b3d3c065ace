import math
import re

import numpy as np
import pytest

from lundet import blockruns, model, modelbench
from lundet.blockruns import RunError


def flat_channel(gain=8.0, transfer=0.5, coefficients=(1.0,), a_max=1.0, step=3e-3, offset=10e-3,
                 density=1e-7):
    frequency = np.array([0.5e9, 10e9])
    noise_frequency = np.logspace(0, 9, 181)
    return model.Channel(
        frequency=frequency, transfer=np.full(2, transfer),
        shift=model.ShiftLaw(coefficients, a_max), gain=gain, vref=0.4,
        output_at_reset=0.4 + offset, step=step,
        noise_frequency=noise_frequency, noise_density=np.full(noise_frequency.size, density))


# POWER TO OUTPUT

def test_rise_of_a_square_law_follows_the_incident_wave():
    # 0 dBm on 50 ohm is 0.3162 V peak, a tap of 0.5 gives 0.1581 V, and a^2 = 0.025 V^2
    channel = flat_channel(gain=8.0, transfer=0.5)
    assert channel.rise(4e9, 0.0) == pytest.approx(8.0 * 0.025, rel=1e-9)
    assert channel.rise(4e9, -10.0) == pytest.approx(8.0 * 0.0025, rel=1e-9)


def test_incident_amplitude_of_known_powers():
    assert model.incident_amplitude(0.0) == pytest.approx(math.sqrt(0.1), rel=1e-12)
    assert model.incident_amplitude(-20.0) == pytest.approx(math.sqrt(0.001), rel=1e-12)


def test_shift_law_refuses_amplitudes_past_its_runs():
    law = model.ShiftLaw((1.0,), a_max=0.1)
    assert law(0.1) == pytest.approx(0.01)
    with pytest.raises(model.ModelError):
        law(0.2)


def test_fit_recovers_a_known_compression():
    a = np.linspace(0.01, 0.2, 8)
    law, misfit = model.fit_shift(a, 2.0 * a ** 2 - 5.0 * a ** 4 + 30.0 * a ** 6, order=3)
    assert law.coefficients == pytest.approx((2.0, -5.0, 30.0), rel=1e-6)
    assert misfit < 1e-9


def test_shift_law_refuses_amplitudes_below_its_runs_unless_allowed():
    law = model.ShiftLaw((1.0,), a_max=0.2, a_min=0.02)
    with pytest.raises(model.ModelError):
        law(0.01)
    assert law(0.01, below=True) == pytest.approx(1e-4)


@pytest.mark.parametrize("shifts", [np.array([1e-3, 2e-3, -1e-3, 4e-3, 5e-3]), np.array([1e-3, 2e-3])])
def test_fit_refuses_bad_levels(shifts):
    with pytest.raises(model.ModelError):
        model.fit_shift(np.linspace(0.01, 0.04, shifts.size), shifts)


# TWO-POINT CALIBRATION

def test_square_law_calibrates_to_zero_error():
    channel = flat_channel()
    errors = model.channel_errors(channel, noise=False)
    for f in model.FREQUENCIES:
        assert np.max(errors[f]) < 1e-9


def test_swapped_sign_still_calibrates_but_the_rise_is_negative():
    # A detector whose output falls with power calibrates exactly, and the model's check refuses it
    channel = flat_channel(gain=-8.0)
    assert np.max(model.channel_errors(channel, noise=False)[4e9]) < 1e-9
    with pytest.raises(model.ModelError):
        model.match(channel, [-20.0], [channel.rise(4e9, -20.0)])


def test_compression_error_matches_its_closed_form():
    # R = P - e P^2 (P in mW) gives P_est = (P (1 - e P) - e P1 P2) / (1 - e (P1 + P2))
    e = 2.0
    p_dbm = np.array([-26.0, -18.0, -10.0])
    errors = model.calibrated_error(lambda p: model.milliwatts(p) - e * model.milliwatts(p) ** 2, p_dbm)
    p = model.milliwatts(p_dbm)
    p1, p2 = model.milliwatts(model.CAL_DBM)
    expected = np.abs(10 * np.log10((p * (1 - e * p) - e * p1 * p2) / (1 - e * (p1 + p2)) / p))
    assert errors == pytest.approx(expected, rel=1e-9)
    assert expected[2] > 0.3    # a factor of 2 in e moves every value far past the tolerance


def test_reading_noise_takes_the_worse_end():
    # linear detector of 1 V/mW: 3 sigma of 0.1 P either side, so the low end sets the error
    p_dbm = np.array([-20.0])
    sigma = 0.1 * model.milliwatts(-20.0) / 3
    errors = model.calibrated_error(lambda p: 1.0 * model.milliwatts(p), p_dbm, sigma_reading=sigma)
    assert errors[0] == pytest.approx(-10 * math.log10(0.9), rel=1e-9)


@pytest.mark.parametrize("p_dbm, share", [(-24.0, 0.0), (-12.0, 1.0)])
def test_calibration_noise_enters_through_the_formula(p_dbm, share):
    # at a calibration power the reading's own calibration point carries its whole noise
    sigma = 0.05 * model.milliwatts(p_dbm) / 3
    errors = model.calibrated_error(lambda p: 2.0 * model.milliwatts(p), [p_dbm], sigma_cal=2.0 * sigma)
    assert errors[0] == pytest.approx(-10 * math.log10(0.95), rel=1e-9)


def test_calibration_noise_halfway_between_the_points():
    p1, p2 = model.milliwatts(model.CAL_DBM)
    p_dbm = 10 * math.log10((p1 + p2) / 2)
    sigma = 0.01
    errors = model.calibrated_error(lambda p: model.milliwatts(p), [p_dbm], sigma_cal=sigma)
    spread = 3 * sigma * math.sqrt(0.5) / ((p1 + p2) / 2)
    assert errors[0] == pytest.approx(-10 * math.log10(1 - spread), rel=1e-9)


def test_noise_past_the_signal_is_unbounded_at_that_level_only():
    # 3 sigma equals the -26 dBm power and is a tenth of the -16 dBm power
    errors = model.calibrated_error(lambda p: model.milliwatts(p), [-26.0, -16.0],
                                    sigma_reading=model.milliwatts(-26.0) / 3)
    assert np.isinf(errors[0])
    assert errors[1] == pytest.approx(-10 * math.log10(0.9), rel=1e-9)


# THE BENCH'S OWN ARITHMETIC

@pytest.mark.parametrize("gain_sr", [-8.0, -4.0])
def test_open_circuit_shift_takes_sr_through_its_own_gain(gain_sr):
    # SD rises 3 mV and SR 1 mV, so with SR's gain of the other sign VOUT sees less than 3 mV
    sd = [0.280, 0.283]
    sr = [0.280, 0.281]
    shift = modelbench.open_circuit_shift(sd, sr, 8.0, gain_sr)
    assert shift[0] == pytest.approx(3e-3 + gain_sr / 8.0 * 1e-3, rel=1e-9)
    assert modelbench.open_circuit_shift(sr, sd, 8.0, gain_sr)[0] == pytest.approx(
        1e-3 + gain_sr / 8.0 * 3e-3, rel=1e-9)


@pytest.mark.parametrize("change, passes", [([0.002, -0.005], True), ([0.002, -0.02], False),
                                            ([-0.02, 0.002], False)])
def test_a_level_that_still_moves_fails(change, passes):
    shift = np.array([1.0, 1.0])
    if passes:
        assert modelbench.settled(shift, change, "deck") == pytest.approx(0.005)
    else:
        with pytest.raises(RunError, match="not settled"):
            modelbench.settled(shift, change, "deck")


@pytest.mark.parametrize("deck", ["detector.sp", "channel.sp"])
def test_decks_drive_twice_the_incident_wave(deck):
    # 0 dBm on 50 ohm is 0.3162 V of incident wave, so the EMF behind 50 ohm is 0.6325 V
    text = (blockruns.DECKS / deck).read_text()
    expression = re.search(r"^\.param a1 = \{(.*)\}$", text, flags=re.M).group(1)
    assert eval(expression.replace("p1", "0.0"), {"sqrt": math.sqrt}) == pytest.approx(0.63246, rel=1e-4)


# WORST CASE AND CHECK

@pytest.mark.parametrize("errors, expected", [
    ({1e9: [0.1, 0.4], 4e9: [0.2, 0.3]}, (0.4, 1e9)),
    ({1e9: [0.2, 0.3], 4e9: [0.1, 0.4]}, (0.4, 4e9)),
])
def test_worst_in_both_orders(errors, expected):
    assert model.worst(errors) == expected


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_match_of_a_rise_off_by_two(factor):
    channel = flat_channel()
    p_dbm = np.array([-26.0, -18.0, -10.0])
    measured = channel.rise(4e9, p_dbm) * np.array([1.0, factor, 1.0])
    assert model.match(channel, p_dbm, measured) == pytest.approx(10 * math.log10(2), rel=1e-9)


# TRIM

@pytest.mark.parametrize("offset, code, residual", [
    (10e-3, 29, 1e-3), (-10e-3, 35, -1e-3), (0.2, 0, 0.2 - 32 * 3e-3), (-0.2, 63, -0.2 + 31 * 3e-3)])
def test_trim_code_and_residual(offset, code, residual):
    found, left = flat_channel(offset=offset).trim()
    assert found == code
    assert left == pytest.approx(residual, abs=1e-12)


def test_noise_of_a_white_floor():
    # white density n over a T-long average gives sigma^2 = n^2 / (2 T)
    channel = flat_channel(density=1e-7)
    assert channel.sigma(10e-6) == pytest.approx(1e-7 / math.sqrt(2 * 10e-6), rel=0.01)


# SIMULATION OUTPUT

def test_missing_figure_fails_clearly():
    with pytest.raises(RunError, match="gain_sd"):
        blockruns.figure("gain_sr = -8.1\n", "gain_sd")


def test_garbled_rows_fail_clearly():
    with pytest.raises(RunError):
        blockruns.rows("level 0 0.28 0.28\nlevel 1 0.28\n", "level", 3)
    with pytest.raises(RunError):
        blockruns.rows("level 0 0.28 nan\n", "level", 3)
    with pytest.raises(RunError):
        blockruns.rows("nothing here\n", "level", 3)


def test_garbled_noise_record_fails(tmp_path):
    with pytest.raises(RunError):
        blockruns.read_density(tmp_path / "absent.txt")
    path = tmp_path / "noise.txt"
    path.write_text("1 2e-5\n2 oops\n")
    with pytest.raises(RunError):
        blockruns.read_density(path)


def test_deck_takes_the_corner_and_leaves_out_drawn_cells(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title\n.include cells/rfcore.spice\n.include cells/channel.spice\n"
                        ".param level = -26\nR1 a 0 1k\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rfcore A B\n.ends rfcore\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    deck = blockruns.write_deck(template, tmp_path, header, netlist, {"level": -18}, root=tmp_path)
    lines = deck.read_text().splitlines()
    assert lines[0] == "title"
    assert lines[1] == f'.include "{header}"'
    assert not any("rfcore.spice" in line for line in lines)
    assert f'.include "{tmp_path / "cells/channel.spice"}"' in lines
    assert ".param level = -18" in lines
    with pytest.raises(RunError):
        blockruns.write_deck(template, tmp_path, header, netlist, {"missing": 1})
