import math
import re
from pathlib import Path

import numpy as np
import pytest

from lundet import blockruns, model, modelbench
from lundet.blockruns import RunError
from lundet.noise import averaged_variance

CASES = Path(__file__).parent / "cases"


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
    errors = model.calibrated_error(lambda p: 1.0 * model.milliwatts(p), p_dbm,
                                    covariance=np.diag([sigma ** 2, 0.0, 0.0]))
    assert errors[0] == pytest.approx(-10 * math.log10(0.9), rel=1e-9)


@pytest.mark.parametrize("p_dbm, share", [(-24.0, 0.0), (-12.0, 1.0)])
def test_calibration_noise_enters_through_the_formula(p_dbm, share):
    # at a calibration power the reading's own calibration point carries its whole noise
    sigma = 0.05 * model.milliwatts(p_dbm) / 3
    errors = model.calibrated_error(lambda p: 2.0 * model.milliwatts(p), [p_dbm],
                                    covariance=np.diag([0.0, 1.0, 1.0]) * (2.0 * sigma) ** 2)
    assert errors[0] == pytest.approx(-10 * math.log10(0.95), rel=1e-9)


@pytest.mark.parametrize("p_dbm, noisy, quiet", [(-24.0, 1, 2), (-12.0, 2, 1)])
def test_each_calibration_reading_weighs_at_its_own_end(p_dbm, noisy, quiet):
    # noise on one calibration reading moves readings at its own power fully, at the other not at all
    sigma = 0.05 * model.milliwatts(p_dbm) / 3
    covariance = np.zeros((3, 3))
    covariance[noisy, noisy] = sigma ** 2
    errors = model.calibrated_error(lambda p: model.milliwatts(p), [p_dbm], covariance=covariance)
    assert errors[0] == pytest.approx(-10 * math.log10(0.95), rel=1e-9)
    covariance = np.zeros((3, 3))
    covariance[quiet, quiet] = sigma ** 2
    errors = model.calibrated_error(lambda p: model.milliwatts(p), [p_dbm], covariance=covariance)
    assert errors[0] < 1e-9


def test_calibration_noise_halfway_between_the_points():
    p1, p2 = model.milliwatts(model.CAL_DBM)
    p_dbm = 10 * math.log10((p1 + p2) / 2)
    sigma = 0.01
    errors = model.calibrated_error(lambda p: model.milliwatts(p), [p_dbm],
                                    covariance=np.diag([0.0, 1.0, 1.0]) * sigma ** 2)
    spread = 3 * sigma * math.sqrt(0.5) / ((p1 + p2) / 2)
    assert errors[0] == pytest.approx(-10 * math.log10(1 - spread), rel=1e-9)


def test_noise_past_the_signal_is_unbounded_at_that_level_only():
    # 3 sigma equals the -26 dBm power and is a tenth of the -16 dBm power
    errors = model.calibrated_error(lambda p: model.milliwatts(p), [-26.0, -16.0],
                                    covariance=np.diag([(model.milliwatts(-26.0) / 3) ** 2, 0.0, 0.0]))
    assert np.isinf(errors[0])
    assert errors[1] == pytest.approx(-10 * math.log10(0.9), rel=1e-9)


# NOISE OF AVERAGED READINGS

WHITE = 1e-7          # V/sqrt(Hz), the flat channel's density


def band(centre, density, width=1e-5):
    """A noise record that is white over centre * (1 +- width) only, and the power it holds."""
    frequency = centre * np.array([1 - width, 1 + width])
    return frequency, np.full(2, density), density ** 2 * 2 * width * centre


def test_white_noise_of_overlapping_and_separate_windows():
    # one-sided S0 over T-long averages: S0 / (2 T) alone, half that for windows T/2 apart, none apart
    window = 10e-6
    frequency = np.logspace(0, 9, 181)
    covariance = model.window_covariance(frequency, np.full(frequency.size, WHITE), window,
                                         [0.0, window / 2, 2 * window, 495e-6])
    variance = WHITE ** 2 / (2 * window)
    assert covariance[0] == pytest.approx(variance, rel=1e-3)
    assert covariance[1] == pytest.approx(variance / 2, rel=1e-3)
    assert abs(covariance[2]) < 1e-3 * variance
    assert abs(covariance[3]) < 1e-3 * variance


@pytest.mark.parametrize("centre, lag", [(500.0, 300e-6), (500.0, 990e-6), (230e3, 3e-6), (230e3, 495e-6)])
def test_covariance_of_a_narrow_band(centre, lag):
    # a band at f0 gives power sinc^2(pi f0 T) cos(2 pi f0 lag), below and above 1/(2T)
    window = 10e-6
    frequency, density, power = band(centre, 1e-6)
    expected = power * np.sinc(centre * window) ** 2 * math.cos(2 * math.pi * centre * lag)
    assert abs(expected) > 0.1 * power * np.sinc(centre * window) ** 2
    found = model.window_covariance(frequency, density, window, [lag], fmin=frequency[0])
    assert found[0] == pytest.approx(expected, rel=1e-3)


def ramp_cosine(start, stop, omega):
    """Integral of f cos(omega f) from start to stop."""
    if omega == 0:
        return (stop ** 2 - start ** 2) / 2
    return ((stop * math.sin(omega * stop) - start * math.sin(omega * start)) / omega
            + (math.cos(omega * stop) - math.cos(omega * start)) / omega ** 2)


@pytest.mark.parametrize("points", [5, 200])
@pytest.mark.parametrize("case", ["below", "above"])
def test_covariance_of_a_rising_spectrum_is_exact(case, points):
    # below 1/(2T): S = c f with sinc^2 at one, integral c F(omega). Above it: S = c f^3, so that
    # S sinc^2 = c f (1 - cos(2 pi f T)) / (2 pi^2 T^2), three ramps against cosines
    c = 1e-15
    if case == "below":
        window, frequency, lag = 1e-9, np.array([1.0, 1e3]), 990e-6
        density = np.sqrt(c * frequency)
        expected = c * ramp_cosine(1.0, 1e3, 2 * math.pi * lag)
    else:
        window, frequency, lag = 10e-6, np.array([6e4, 2e5]), 3e-6
        density = np.sqrt(c * frequency ** 3)
        omega, shift = 2 * math.pi * lag, 2 * math.pi * window
        expected = c / (2 * (math.pi * window) ** 2) * (
            ramp_cosine(6e4, 2e5, omega) - ramp_cosine(6e4, 2e5, omega + shift) / 2
            - ramp_cosine(6e4, 2e5, omega - shift) / 2)
    found = model.window_covariance(frequency, density, window, [lag], fmin=frequency[0], points=points)
    assert found[0] == pytest.approx(expected, rel=1e-9)


def test_covariance_at_no_lag_agrees_with_the_averaged_variance():
    # flicker from 1 Hz and a white floor, the spectrum's usual shape
    frequency = np.logspace(0, 9, 181)
    density = np.sqrt(4e-12 / frequency + 1e-14)
    found = model.window_covariance(frequency, density, 10e-6, [0.0])[0]
    assert found == pytest.approx(averaged_variance(frequency, density, 10e-6), rel=0.01)


def test_covariance_of_the_channel_record_agrees_with_the_averaged_variance():
    # the tt record of op.sp (extracted core), 1 Hz to 1 GHz at 20 points a decade
    frequency, density = blockruns.read_density(CASES / "noise_vout_tt.txt")
    found = model.window_covariance(frequency, density, model.READING, [0.0])[0]
    assert found == pytest.approx(averaged_variance(frequency, density, model.READING), rel=0.01)
    assert math.sqrt(found) == pytest.approx(0.121e-3, rel=0.01)


@pytest.mark.parametrize("frequency, density, fmin", [
    (np.array([1.0, 10.0, 100.0]), np.array([1e-7, 0.0, 1e-7]), 1.0),
    (np.array([1.0, 100.0, 10.0]), np.full(3, 1e-7), 1.0),
    (np.array([10.0, 100.0, 1e3]), np.full(3, 1e-7), 1.0),
    (np.array([1.0, 10.0, 100.0]), np.full(2, 1e-7), 1.0),
    (np.array([1.0, 10.0, 100.0]), np.array([1e-7, np.nan, 1e-7]), 1.0),
])
def test_garbled_noise_for_the_covariance_fails(frequency, density, fmin):
    with pytest.raises(model.ModelError):
        model.window_covariance(frequency, density, 10e-6, [0.0], fmin=fmin)


# SCHEDULES OF THE THREE READINGS

def square_law_error(channel, p_dbm, variance):
    """Error in dB of the flat square-law channel, whose rise is linear in power, for one noise variance."""
    slope = channel.gain * 0.5 ** 2 * 2 * model.Z0 * 1e-3      # V per mW at a transfer of 0.5
    power = model.milliwatts(p_dbm)
    p1, p2 = model.milliwatts(model.CAL_DBM)
    share = (power - p1) / (p2 - p1)
    spread = 3 * np.sqrt(variance * (1 + (1 - share) ** 2 + share ** 2)) / slope
    return -10 * np.log10(1 - spread / power)


def test_independent_readings_match_the_closed_form():
    channel = flat_channel(density=WHITE)
    p_dbm = model.levels(model.SPAN_DBM)
    expected = square_law_error(channel, p_dbm, channel.sigma(model.READING) ** 2)
    assert expected[0] > 0.5       # 3 sigma is about a fifth of the -26 dBm power
    for f in model.FREQUENCIES:
        assert model.channel_errors(channel)[f] == pytest.approx(expected, rel=1e-9)


def test_white_noise_gives_both_schedules_the_same_error():
    channel = flat_channel(density=WHITE)
    variance = WHITE ** 2 / (2 * model.READING)
    assert channel.sigma(model.READING) ** 2 == pytest.approx(variance, rel=0.01)
    framed = channel.covariance(model.FRAME_STARTS)
    assert np.diag(framed) == pytest.approx(np.full(3, variance), rel=1e-3)
    assert np.max(np.abs(framed - np.diag(np.diag(framed)))) < 1e-3 * variance
    expected = square_law_error(channel, model.levels(model.SPAN_DBM), variance)
    errors = model.channel_errors(channel, starts=model.FRAME_STARTS)
    assert errors[4e9] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("share", [-0.2, 0.5, 1.2])
def test_the_frame_cancels_noise_far_below_its_rate(share):
    # white noise from 1 to 20 Hz only: every 10 us average sees all of it
    frequency = np.linspace(1.0, 20.0, 40)
    density = np.full(frequency.size, 1e-6)
    channel = flat_channel()
    channel.noise_frequency, channel.noise_density = frequency, density
    weights = np.array([1.0, -(1 - share), -share])
    assert model.calibration_weights(share) == pytest.approx(weights)
    independent = weights @ channel.covariance() @ weights
    framed = weights @ channel.covariance(model.FRAME_STARTS) @ weights
    assert independent == pytest.approx(np.sum(weights ** 2) * 1e-12 * 19.0, rel=1e-3)
    assert framed < 0.01 * independent


@pytest.mark.parametrize("starts", [(300e-6, 0.0, 990e-6), (300e-6, 990e-6, 0.0)])
def test_a_tone_tells_the_calibration_readings_apart(starts):
    # 500 Hz turns by about pi between 0 and 990 us, so exchanging the calibration readings' times
    # changes |1 - (1 - u) e^(-j phi_low) - u e^(-j phi_high)| at u = 0.25 from 0.81 to 1.34
    centre, share = 500.0, 0.25
    frequency, density, power = band(centre, 7e-3)
    channel = flat_channel()
    channel.noise_frequency, channel.noise_density = frequency, density
    covariance = channel.covariance(starts, fmin=frequency[0])

    weights = np.array([1.0, -(1 - share), -share])
    phases = np.exp(-2j * np.pi * centre * np.array(starts))
    expected = power * np.sinc(centre * model.READING) ** 2 * abs(np.sum(weights * phases)) ** 2
    exchanged = power * np.sinc(centre * model.READING) ** 2 * abs(np.sum(weights * phases[[0, 2, 1]])) ** 2
    assert max(expected, exchanged) > 2 * min(expected, exchanged)
    assert weights @ covariance @ weights == pytest.approx(expected, rel=1e-3)

    p1, p2 = model.milliwatts(model.CAL_DBM)
    power_mw = p1 + share * (p2 - p1)
    errors = model.calibrated_error(lambda p: model.milliwatts(p), [10 * math.log10(power_mw)],
                                    covariance=covariance)
    assert errors[0] == pytest.approx(-10 * math.log10(1 - 3 * math.sqrt(expected) / power_mw), rel=1e-3)


def test_frame_holds_three_separate_readings():
    starts = sorted(model.FRAME_STARTS)
    assert starts[0] >= 0 and starts[-1] + model.READING <= model.FRAME
    assert all(later - earlier >= model.READING for earlier, later in zip(starts, starts[1:]))


def test_a_wrong_schedule_or_covariance_fails():
    channel = flat_channel()
    with pytest.raises(model.ModelError):
        channel.covariance((0.0, 495e-6))
    with pytest.raises(model.ModelError):
        model.calibrated_error(lambda p: model.milliwatts(p), [-20.0], covariance=np.eye(2))
    with pytest.raises(model.ModelError):
        model.calibrated_error(lambda p: model.milliwatts(p), [-20.0], covariance=-np.eye(3))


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


@pytest.mark.parametrize("gain_sd, gain_sr, balance", [(5.0, -5.05, 0.01), (5.05, -5.0, 0.05 / 5.05),
                                                      (5.0, -10.0, 1.0), (5.0, -2.5, 0.5)])
def test_gain_balance_of_known_gains(gain_sd, gain_sr, balance):
    assert modelbench.gain_balance(gain_sd, gain_sr) == pytest.approx(balance, rel=1e-9)


@pytest.mark.parametrize("gain_sd, gain_sr", [(-5.0, 5.0), (5.0, 5.0), (-5.0, -5.0), (0.0, -5.0)])
def test_gain_balance_refuses_gains_of_one_sign_or_swapped(gain_sd, gain_sr):
    with pytest.raises(model.ModelError, match="opposite signs"):
        modelbench.gain_balance(gain_sd, gain_sr)


@pytest.mark.parametrize("change, passes", [([0.002, -0.005], True), ([0.002, -0.02], False),
                                            ([-0.02, 0.002], False)])
def test_a_level_that_still_moves_fails(change, passes):
    shift = np.array([1.0, 1.0])
    if passes:
        assert modelbench.settled(shift, change, "deck") == pytest.approx(0.005)
    else:
        with pytest.raises(RunError, match="not settled"):
            modelbench.settled(shift, change, "deck")


def printed(lines):
    """The 'name = number' lines of a report."""
    found = {}
    for line in lines:
        match = re.fullmatch(rf"(\w+) = ({blockruns.NUMBER})", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


@pytest.mark.parametrize("transfer, spread", [((2.0, 1.6, 1.25), 1.6), ((1.25, 1.6, 2.5), 2.0)])
def test_block_report_prints_the_transfer_and_both_schedules(transfer, spread):
    channel = flat_channel()
    channel.frequency, channel.transfer = np.array(model.FREQUENCIES), np.array(transfer)
    amp = {"gain_sd": 8.0, "gain_sr": -7.9}
    lines, curves = modelbench.report(channel, {"misfit": 0.001, "drift": 0.002, "amp": amp})
    figures = printed(lines)
    assert [figures[f"t_{ghz}ghz"] for ghz in (1, 4, 6)] == pytest.approx(transfer)
    assert figures["gain_balance_pct"] == pytest.approx(1.25, rel=1e-3)
    assert figures["t_spread"] == pytest.approx(spread, rel=1e-3)
    assert figures["cal_error_frame_db"] == pytest.approx(figures["cal_error_db"], rel=0.01)
    assert figures["frame_reading_start_us"] == pytest.approx(1e6 * model.READING_START)
    assert "calibration_average_us" not in figures and "match_db" not in figures
    assert {"power_dbm", "rise_v", "error_db", "error_noiseless_db", "vref_v", "offset_v"} <= set(curves)


def test_check_report_adds_the_match():
    channel = flat_channel()
    measured = channel.rise(4e9, np.array(modelbench.MATCH_DBM)) * np.array([1.0, 2.0, 1.0])
    figures = printed(modelbench.check_report(channel, measured, 0.002))
    assert figures["match_db"] == pytest.approx(10 * math.log10(2), rel=1e-3)
    assert figures["check_drift_pct"] == pytest.approx(0.2)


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
