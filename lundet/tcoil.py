"""Quasi T-coil sizing after C. Li, "Circuit Modules for Broadband CMOS Six-Port Systems",
chapter 3, section II."""

import argparse
import itertools
import sys
from dataclasses import dataclass, replace

import numpy as np

Z0 = 50.0
BAND = (1e9, 6e9)
TAP_WINDOW = (0.42, 0.58)
S11_LIMIT_DB = -15.0
SPREAD = 0.10               # each passive moved this far either way
R3_MIN = 200.0
INDUCTOR_Q = 10.0
INDUCTOR_Q_FREQUENCY = 5e9


class DesignError(ValueError):
    """Raised for a network that misses the tap window or the match."""


def series_resistance(inductance, q=INDUCTOR_Q):
    """Series resistance of the lumped inductor, Q = 10 at 5 GHz."""
    return 2 * np.pi * INDUCTOR_Q_FREQUENCY * inductance / q


# LI'S EQUATIONS

def r2_for_match(r1, z0=Z0):
    """Equation 3.3: R2 = Z0 R1 / (R1 - Z0), from Re(Zin) = Z0."""
    if r1 <= z0:
        raise ValueError(f"R1 = {r1:g} ohm must exceed Z0 = {z0:g} ohm (equation 3.3)")
    return z0 * r1 / (r1 - z0)


def inductance(r1, r2, r3, c, c1, c3, c_r, z0=Z0):
    """Equation 3.4: L from Im(Zin) = 0.

    R2 is the whole resistance of the branch through the inductor, its series resistance
    included. Where equation 3.3 holds, the R3 terms cancel and L = R2^2 (2C + C1 + C_R).
    """
    if r1 <= z0:
        raise ValueError(f"R1 = {r1:g} ohm must exceed Z0 = {z0:g} ohm (equation 3.4)")
    return (z0 * r2 * r1 * (c_r + 2 * c + c1)
            + z0 * r3 * (r2 + r1) * (c3 + 2 * c)
            - r1 * r2 * r3 * (c3 + 2 * c)) / (r1 - z0)


def tap_li(r2, r3, c, l, c3, c_r, frequency):
    """Equation 3.5 without T_load1: V(A)/V(RFIN) of the lossless network.

    The lumped inductor has no winding capacitance, so C_PL is left out. Wiring at B counts in C_R.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    top = s * c * (1 / r2 + s * c_r + 2 / (s * l) + s * c)
    bottom = ((1 / r3 + s * c3 + 2 * s * c) * (1 / r2 + s * c_r + 1 / (s * l) + s * c)
              - (s * c) ** 2)
    return top / bottom


# NETWORK

@dataclass(frozen=True)
class Amplifier:
    """Input of the embedded amplifier at A.

    Gate to source and wiring, and gate to drain seen through the drain's gain a0/(1 + jf/fp).
    """
    c_gs: float
    c_gd: float = 0.0
    drain_gain: float = 0.0
    drain_pole: float = np.inf

    @property
    def c_low(self):
        """Input capacitance well below the drain pole, Miller included."""
        return self.c_gs + self.c_gd * (1 + self.drain_gain)

    def admittance(self, frequency):
        gain = self.drain_gain / (1 + 1j * frequency / self.drain_pole)
        return 2j * np.pi * frequency * (self.c_gs + self.c_gd * (1 + gain))


@dataclass(frozen=True)
class TCoil:
    r1: float
    r2: float                       # resistor alone, the inductor's series resistance is extra
    r3: float
    c: float                        # Ca = Cb
    l: float
    amplifier: Amplifier
    c_in: float = 0.0               # at RFIN (C1)
    c_b: float = 0.0                # at B (C_R)
    q: float = INDUCTOR_Q
    scale: tuple = (1.0, 1.0)       # Ca and Cb apart, for the spread

    @property
    def r_series(self):
        return series_resistance(self.l, self.q)


def response(network, frequency, z0=Z0):
    """A(f) = V(A)/V_inc and S11(f), from a nodal analysis of the whole network.

    R1 runs from RFIN to ground, the inductor and its series resistance from RFIN to B, R2 from B
    to ground, Ca from RFIN to A, Cb from B to A, and R3 from A to the amplifier's bias, an AC
    ground. The source is Z0 with an EMF of twice the incident wave.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    n = network
    y_l = 1 / (s * n.l + n.r_series)
    y_ca = s * n.c * n.scale[0]
    y_cb = s * n.c * n.scale[1]

    y = np.zeros((len(frequency), 3, 3), dtype=complex)
    y[:, 0, 0] = 1 / z0 + 1 / n.r1 + s * n.c_in + y_l + y_ca
    y[:, 1, 1] = 1 / n.r2 + s * n.c_b + y_l + y_cb
    y[:, 2, 2] = 1 / n.r3 + n.amplifier.admittance(frequency) + y_ca + y_cb
    y[:, 0, 1] = y[:, 1, 0] = -y_l
    y[:, 0, 2] = y[:, 2, 0] = -y_ca
    y[:, 1, 2] = y[:, 2, 1] = -y_cb

    current = np.zeros((len(frequency), 3, 1), dtype=complex)
    current[:, 0, 0] = 2 / z0       # incident wave of 1 V
    v = np.linalg.solve(y, current)[:, :, 0]
    return v[:, 2], v[:, 0] - 1


def figures(network, band=BAND, points=101):
    """Least and greatest |A|, and greatest |S11| in dB, over the band."""
    tap, s11 = response(network, np.linspace(band[0], band[1], points))
    return (float(np.min(np.abs(tap))), float(np.max(np.abs(tap))),
            float(np.max(20 * np.log10(np.abs(s11)))))


def spread(network, amount=SPREAD):
    """Every combination of R1, R2, R3, Ca, Cb and L moved by +-amount."""
    for signs in itertools.product((-1, 1), repeat=6):
        k = [1 + sign * amount for sign in signs]
        yield replace(network, r1=network.r1 * k[0], r2=network.r2 * k[1], r3=network.r3 * k[2],
                      scale=(network.scale[0] * k[3], network.scale[1] * k[4]),
                      l=network.l * k[5])


def check(network, band=BAND, amount=SPREAD):
    """Worst tap and S11 over the spread. A network that misses either raises DesignError."""
    if network.r3 < R3_MIN:
        raise DesignError(f"R3 = {network.r3:g} ohm is below {R3_MIN:g} ohm")
    cases = [figures(case, band) for case in itertools.chain([network], spread(network, amount))]
    tap_low = min(case[0] for case in cases)
    tap_high = max(case[1] for case in cases)
    s11_high = max(case[2] for case in cases)
    span = f"over {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz at +-{amount:.0%} passives"
    if tap_low < TAP_WINDOW[0] or tap_high > TAP_WINDOW[1]:
        raise DesignError(f"tap spans {tap_low:.3f} to {tap_high:.3f} {span}, outside "
                          f"{TAP_WINDOW[0]} to {TAP_WINDOW[1]}")
    if s11_high > S11_LIMIT_DB:
        raise DesignError(f"|S11| reaches {s11_high:.1f} dB {span}, above {S11_LIMIT_DB:g} dB")
    return tap_low, tap_high, s11_high


# SIZING

def with_bridge(r1, r3, c, amplifier, c_in=0.0, c_b=0.0, z0=Z0):
    """Network for a bridging C: R2 from equation 3.3, L from equation 3.4."""
    r2_total = r2_for_match(r1, z0)
    l = inductance(r1, r2_total, r3, c, c_in, amplifier.c_low, c_b, z0)
    r2 = r2_total - series_resistance(l)
    if r2 <= 0:
        raise DesignError(f"the inductor's series resistance {series_resistance(l):.1f} ohm "
                          f"leaves nothing of R2 = {r2_total:.1f} ohm")
    return TCoil(r1=r1, r2=r2, r3=r3, c=c, l=l, amplifier=amplifier, c_in=c_in, c_b=c_b)


def size(r1, amplifier, r3, c_in=0.0, c_b=0.0, z0=Z0, band=BAND, target=0.5, checked=True):
    """Centre the tap over the band on the target with C, then check the spread."""
    if r3 < R3_MIN:
        raise ValueError(f"R3 = {r3:g} ohm is below {R3_MIN:g} ohm")

    def centre(c):
        low, high, _ = figures(with_bridge(r1, r3, c, amplifier, c_in, c_b, z0), band)
        return (low + high) / 2

    # above this C the inductor's own resistance would exceed R2
    r2_total = r2_for_match(r1, z0)
    l_most = r2_total * INDUCTOR_Q / (2 * np.pi * INDUCTOR_Q_FREQUENCY)
    low, high = 1e-16, 0.999 * (l_most / r2_total ** 2 - c_in - c_b) / 2
    if not centre(low) < target < centre(high):
        raise DesignError(f"no C from {low:.3g} to {high:.3g} F centres the tap on {target}")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if centre(middle) < target:
            low = middle
        else:
            high = middle
    network = with_bridge(r1, r3, np.sqrt(low * high), amplifier, c_in, c_b, z0)
    if checked:
        check(network, band)
    return network


# THE CHANNEL
# cs_amp's input at tt on the extracted core, fitted from 1 to 6 GHz with A driven at its operating
# point and the bridge and R3 taken off it. It holds A's wiring and its coupling to D.
# RFIN and B carry their extracted wiring, and B the inductor's 15 fF terminal wiring as well.
CHANNEL_AMPLIFIER = Amplifier(c_gs=54.32e-15, c_gd=43.97e-15, drain_gain=4.196, drain_pole=4.707e9)
CHANNEL_R1 = 120.0
CHANNEL_R3 = 5e3
CHANNEL_C_IN = 4.9e-15
CHANNEL_C_B = 20.2e-15
# On the extracted core the corners move the tap from 0.05 below its least tt value to 0.08 above
# its greatest (s11 bench, four corners), which fills the window, and a tt centre of 0.485 leaves
# about 0.002 at both ends.
CHANNEL_TAP = 0.4848


def channel():
    """The channel's network as sized. On the extracted load it misses the +-10% spread (see
    signoff/pending), so the spread is left to check() and to the command line."""
    return size(CHANNEL_R1, CHANNEL_AMPLIFIER, CHANNEL_R3, CHANNEL_C_IN, CHANNEL_C_B,
                target=CHANNEL_TAP, checked=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the channel's quasi T-coil.")
    parser.add_argument("--r1", type=float, default=CHANNEL_R1, help="R1 in ohm")
    parser.add_argument("--r3", type=float, default=CHANNEL_R3, help="R3 in ohm")
    parser.add_argument("--tap", type=float, default=CHANNEL_TAP, help="tap centre at tt")
    args = parser.parse_args(argv)
    try:
        network = size(args.r1, CHANNEL_AMPLIFIER, args.r3, CHANNEL_C_IN, CHANNEL_C_B,
                       target=args.tap, checked=False)
        worst = check(network)
    except ValueError as error:
        print(f"tcoil: {error}", file=sys.stderr)
        return 1
    nominal = figures(network)
    print(f"r1_ohm = {network.r1:.2f}")
    print(f"r2_ohm = {network.r2:.2f}")
    print(f"r3_ohm = {network.r3:.1f}")
    print(f"c_ff = {network.c * 1e15:.2f}")
    print(f"l_nh = {network.l * 1e9:.4f}")
    print(f"inductor_r_ohm = {network.r_series:.3f}")
    print(f"tap_min = {nominal[0]:.4f}")
    print(f"tap_max = {nominal[1]:.4f}")
    print(f"s11_max_db = {nominal[2]:.2f}")
    print(f"tap_min_spread = {worst[0]:.4f}")
    print(f"tap_max_spread = {worst[1]:.4f}")
    print(f"s11_max_spread_db = {worst[2]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
