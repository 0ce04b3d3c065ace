"""Model of the channel: output against incident power and frequency, trim, noise and calibration.

For incident power P at frequency f,

    a(f, P)   = T(f) * sqrt(2 * Z0 * P)          T = tap * A_cs, V(D) over the incident wave
    delta(a)  = c1 a^2 + c2 a^4 + c3 a^6 + ...   the pair's mean shift, with its compression
    VOUT      = VREF + G * delta(a) + residual   residual left by the trim

and a reading is VOUT averaged over 10 us, whose noise is sigma(10 us) of the output spectrum.
"""

import math
from dataclasses import dataclass

import numpy as np

from lundet.noise import averaged_variance

Z0 = 50.0
READING = 10e-6           # averaging window of the reading and of each calibration reading
FRAME = 1e-3              # one frame that holds all three readings
LOW_CAL_START = 0.0       # start of each reading within the frame, s
READING_START = 495e-6
HIGH_CAL_START = 990e-6
FRAME_STARTS = (READING_START, LOW_CAL_START, HIGH_CAL_START)
FLICKER_FROM = 1.0        # lowest frequency of the noise integral, Hz
FINE_POINTS = 200         # per decade, of the covariance integral
CAL_DBM = (-24.0, -12.0)
SPAN_DBM = (-26.0, -10.0)
SPAN_32_DBM = (-32.0, -10.0)
FREQUENCIES = (1e9, 4e9, 6e9)
SIGMAS = 3.0
CODES = 64
RESET_CODE = 32


class ModelError(Exception):
    """Raised when the model's inputs are missing, inconsistent or out of the simulated range."""


def milliwatts(p_dbm):
    return 10.0 ** (np.asarray(p_dbm, dtype=float) / 10.0)


def incident_amplitude(p_dbm):
    """Peak voltage of the incident wave on Z0 for a power in dBm."""
    return np.sqrt(2.0 * Z0 * 1e-3 * milliwatts(p_dbm))


# THE PAIR'S MEAN SHIFT

@dataclass
class ShiftLaw:
    """delta(a) = sum of c_k a^(2k), fitted to the detector runs from `a_min` to `a_max`.

    Below the runs the law is taken on only where the caller allows it (the stretch span), because
    the square-law term then carries it alone.
    """
    coefficients: tuple
    a_max: float
    a_min: float = 0.0

    def __call__(self, amplitude, below=False):
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > 1.02 * self.a_max):
            raise ModelError(f"amplitude {np.max(amplitude) * 1e3:.1f} mV is beyond the detector runs "
                             f"({self.a_max * 1e3:.1f} mV)")
        if not below and np.any(amplitude < 0.98 * self.a_min):
            raise ModelError(f"amplitude {np.min(amplitude) * 1e3:.2f} mV is below the detector runs "
                             f"({self.a_min * 1e3:.2f} mV)")
        square = amplitude ** 2
        return sum(c * square ** (k + 1) for k, c in enumerate(self.coefficients))


def fit_shift(amplitudes, shifts, order=4):
    """Least squares in relative error of delta against a^2, a^4, ... through the origin."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if amplitudes.shape != shifts.shape or amplitudes.size < order + 1:
        raise ModelError(f"{amplitudes.size} detector levels are too few for a fit of order {order}")
    if np.any(amplitudes <= 0) or np.any(shifts <= 0):
        raise ModelError("every detector level must have a positive amplitude and a positive shift")
    basis = np.column_stack([amplitudes ** (2 * (k + 1)) for k in range(order)])
    coefficients, *_ = np.linalg.lstsq(basis / shifts[:, None], np.ones_like(shifts), rcond=None)
    law = ShiftLaw(tuple(float(c) for c in coefficients), float(np.max(amplitudes)),
                   float(np.min(amplitudes)))
    return law, float(np.max(np.abs(law(amplitudes) / shifts - 1.0)))


# THE CHANNEL AT ONE CORNER

@dataclass
class Channel:
    frequency: np.ndarray      # Hz, of the .ac run
    transfer: np.ndarray       # T = |V(D)| / V_inc
    shift: ShiftLaw            # delta(a), V
    gain: float                # VOUT over the pair's open-circuit shift
    vref: float                # V
    output_at_reset: float     # VOUT at the reset code after the search, V
    step: float                # VOUT per code, V
    noise_frequency: np.ndarray
    noise_density: np.ndarray  # V/sqrt(Hz) at VOUT

    def transfer_at(self, f):
        if f < self.frequency[0] or f > self.frequency[-1]:
            raise ModelError(f"{f / 1e9:g} GHz is outside the .ac run")
        return float(np.interp(f, self.frequency, self.transfer))

    def amplitude(self, f, p_dbm):
        return self.transfer_at(f) * incident_amplitude(p_dbm)

    def rise(self, f, p_dbm, below=False):
        """Output above its zero-input level."""
        return self.gain * self.shift(self.amplitude(f, p_dbm), below)

    def trim(self):
        """Code and residual after the search, which sees half a step less until it is done."""
        if self.step <= 0:
            raise ModelError("the output does not rise with the trim code")
        code = RESET_CODE + math.floor((self.vref - self.output_at_reset) / self.step + 0.5)
        code = min(max(code, 0), CODES - 1)
        return code, self.output_at_reset + (code - RESET_CODE) * self.step - self.vref

    def sigma(self, window, fmin=FLICKER_FROM):
        return math.sqrt(averaged_variance(self.noise_frequency, self.noise_density, window, fmin))

    def covariance(self, starts=None, window=READING, fmin=FLICKER_FROM):
        """Noise covariance of the reading and the low and high calibration readings, in that order.

        Without start times the three are independent averages. With them they are averages of one
        noise record that start at those times.
        """
        if starts is None:
            return np.eye(3) * averaged_variance(self.noise_frequency, self.noise_density, window, fmin)
        starts = np.asarray(starts, dtype=float)
        if starts.shape != (3,):
            raise ModelError(f"{starts.size} start times given, the two-point formula takes three")
        lags = np.abs(starts[:, None] - starts[None, :]).ravel()
        unique, index = np.unique(lags, return_inverse=True)
        values = window_covariance(self.noise_frequency, self.noise_density, window, unique, fmin)
        return values[index.ravel()].reshape(3, 3)


# NOISE OF AVERAGED READINGS

def cosine_integral(frequency, amplitude, omega):
    """Integral of a piecewise-linear amplitude times cos(omega f), exact on every segment."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    centre = (frequency[1:] + frequency[:-1]) / 2
    half = (frequency[1:] - frequency[:-1]) / 2
    level = (amplitude[1:] + amplitude[:-1]) / 2
    slope = (amplitude[1:] - amplitude[:-1]) / (2 * half)
    y = omega * half
    small = np.abs(y) < 1e-2
    odd = np.where(small, y / 3 - y ** 3 / 30,
                   (np.sin(y) - y * np.cos(y)) / np.where(small, 1.0, y) ** 2)
    return float(np.sum(2 * half * (level * np.cos(omega * centre) * np.sinc(y / np.pi)
                                    - slope * half * np.sin(omega * centre) * odd)))


def window_covariance(frequency, density, window, lags, fmin=FLICKER_FROM, points=FINE_POINTS):
    """Covariance of two `window`-long averages that start `lag` apart, for each lag.

    The integral of S(f) sinc^2(pi f T) cos(2 pi f lag) from fmin to the end of the record, with
    S = density^2 interpolated log-log onto a grid of `points` a decade. Every segment is integrated
    exactly against its cosines, so a lag of a millisecond needs no finer grid. Above 1/(2T) the
    sinc^2 is written as cosines too, so that its lobes need none either. Below 1/(2T) it is kept
    whole, because there the cosines cancel to many digits.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("the noise record needs matching frequencies and densities, two at least")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("the noise record needs rising frequencies and positive densities")
    if fmin < frequency[0] * (1 - 1e-9) or fmin >= frequency[-1]:
        raise ModelError(f"the noise record ({frequency[0]:g} to {frequency[-1]:g} Hz) "
                         f"does not cover {fmin:g} Hz and above")

    start = max(fmin, frequency[0])
    split = 1 / (2 * window)
    count = max(2, math.ceil(points * math.log10(frequency[-1] / start)) + 1)
    grid = np.geomspace(start, frequency[-1], count)
    if start < split < frequency[-1]:
        grid = np.union1d(grid, [split])
    spectrum = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    below, above = grid <= split, grid >= split
    whole = spectrum[below] * np.sinc(grid[below] * window) ** 2
    envelope = spectrum[above] / (2 * (np.pi * grid[above] * window) ** 2)

    shift = 2 * np.pi * window
    values = []
    for lag in np.atleast_1d(np.asarray(lags, dtype=float)):
        omega = 2 * np.pi * lag
        value = 0.0
        if np.count_nonzero(below) > 1:
            value += cosine_integral(grid[below], whole, omega)
        if np.count_nonzero(above) > 1:
            value += (cosine_integral(grid[above], envelope, omega)
                      - cosine_integral(grid[above], envelope, omega + shift) / 2
                      - cosine_integral(grid[above], envelope, omega - shift) / 2)
        values.append(value)
    return np.array(values)


# TWO-POINT CALIBRATION

def calibration_weights(share):
    """Weights of the reading and the low and high calibration readings in the estimate."""
    share = np.asarray(share, dtype=float)
    return np.stack([np.ones_like(share), -(1 - share), -share])


def calibrated_error(response, p_dbm, cal_dbm=CAL_DBM, covariance=None, sigmas=SIGMAS):
    """Error in dB at each power after a straight line through two calibration readings.

    `response(P_dBm)` is the mean output. `covariance` is the noise covariance of the reading and
    the low and high calibration readings, which enter through the two-point formula with weights
    1, -(1 - u) and -u, where u is the reading's place between the calibration readings. Each
    level's error is the larger of the two ends of +-sigmas standard deviations.
    """
    p_dbm = np.atleast_1d(np.asarray(p_dbm, dtype=float))
    power = milliwatts(p_dbm)
    p1, p2 = milliwatts(cal_dbm)
    reading = np.asarray(response(p_dbm), dtype=float)
    v1, v2 = float(response(cal_dbm[0])), float(response(cal_dbm[1]))
    if v2 == v1:
        raise ModelError("both calibration readings are equal")
    slope = (v2 - v1) / (p2 - p1)
    estimate = p1 + (reading - v1) / slope
    share = (reading - v1) / (v2 - v1)

    variance = np.zeros_like(share)
    if covariance is not None:
        covariance = np.asarray(covariance, dtype=float)
        if covariance.shape != (3, 3) or not np.allclose(covariance, covariance.T, rtol=1e-9, atol=0):
            raise ModelError("the noise covariance must be a symmetric 3 x 3 matrix")
        weights = calibration_weights(share)
        variance = np.einsum("in,ik,kn->n", weights, covariance, weights)
        # the frame's weights cancel its low-frequency noise, so rounding may leave a few digits below zero
        scale = np.einsum("in,i->n", weights ** 2, np.abs(np.diag(covariance)))
        if np.any(variance < -1e-9 * scale):
            raise ModelError("the noise covariance is not positive semi-definite")
        variance = np.maximum(variance, 0.0)

    spread = sigmas * np.sqrt(variance) / abs(slope)
    low, high = estimate - spread, estimate + spread
    bounded = low > 0
    low = np.where(bounded, low, power)
    error = np.maximum(np.abs(10 * np.log10(high / power)), np.abs(10 * np.log10(low / power)))
    return np.where(bounded, error, np.inf)


def worst(errors):
    """The largest error of {frequency: errors} and the frequency that gives it."""
    if not errors:
        raise ModelError("no errors to compare")
    frequency = max(errors, key=lambda key: float(np.max(errors[key])))
    return float(np.max(errors[frequency])), frequency


def levels(span):
    return np.arange(span[0], span[1] + 0.5, 1.0)


def channel_errors(channel, span=SPAN_DBM, noise=True, below=False, starts=None):
    """{frequency: calibrated error per 1 dB level} for the channel.

    Without `starts` the reading and both calibration readings have independent noise. With them
    they start at those times in one noise record (`FRAME_STARTS` for the 1 ms frame).
    """
    covariance = channel.covariance(starts) if noise else None
    return {f: calibrated_error(lambda p, f=f: channel.rise(f, p, below), levels(span), CAL_DBM,
                                covariance)
            for f in FREQUENCIES}


def match(channel, p_dbm, measured_rise, f=4e9):
    """Largest difference in dB between measured rises and the model's, as powers."""
    measured_rise = np.asarray(measured_rise, dtype=float)
    if np.any(measured_rise <= 0):
        raise ModelError("a measured rise is not positive, so the output does not follow power")
    return float(np.max(np.abs(10 * np.log10(measured_rise / channel.rise(f, p_dbm)))))
