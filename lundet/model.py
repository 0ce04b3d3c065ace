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
READING = 10e-6           # averaging window of one reading
CALIBRATION = 1e-3        # averaging window of each calibration reading
FLICKER_FROM = 1.0        # lowest frequency of the noise integral, Hz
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

    def amplitude(self, f, p_dbm):
        if f < self.frequency[0] or f > self.frequency[-1]:
            raise ModelError(f"{f / 1e9:g} GHz is outside the .ac run")
        return np.interp(f, self.frequency, self.transfer) * incident_amplitude(p_dbm)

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


# TWO-POINT CALIBRATION

def calibrated_error(response, p_dbm, cal_dbm=CAL_DBM, sigma_reading=0.0, sigma_cal=0.0,
                     sigmas=SIGMAS):
    """Error in dB at each power after a straight line through two calibration readings.

    `response(P_dBm)` is the mean output. The reading and both calibration readings add their
    noise through the two-point formula, and each level's error is the larger of the two ends of
    +-sigmas standard deviations.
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
    spread = np.sqrt(sigma_reading ** 2 + ((1 - share) ** 2 + share ** 2) * sigma_cal ** 2)
    spread = sigmas * spread / abs(slope)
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


def channel_errors(channel, span=SPAN_DBM, noise=True, below=False):
    """{frequency: calibrated error per 1 dB level} for the channel."""
    sigma_reading = channel.sigma(READING) if noise else 0.0
    sigma_cal = channel.sigma(CALIBRATION) if noise else 0.0
    return {f: calibrated_error(lambda p, f=f: channel.rise(f, p, below), levels(span), CAL_DBM,
                                sigma_reading, sigma_cal)
            for f in FREQUENCIES}


def match(channel, p_dbm, measured_rise, f=4e9):
    """Largest difference in dB between measured rises and the model's, as powers."""
    measured_rise = np.asarray(measured_rise, dtype=float)
    if np.any(measured_rise <= 0):
        raise ModelError("a measured rise is not positive, so the output does not follow power")
    return float(np.max(np.abs(10 * np.log10(measured_rise / channel.rise(f, p_dbm)))))
