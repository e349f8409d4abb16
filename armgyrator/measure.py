"""Measures of the tank and of the filter's response from AC sweeps.

The trim search works on the tank's signed loss g, read from the admittance
looking into out with in open. A magnitude response cannot do this: a tank
with net gain gives the same peak and bandwidth as a damped one with the
same |x + g|.
"""

import math
from dataclasses import dataclass

import numpy as np

HALF_POWER = 1 / math.sqrt(2)


class MeasureError(Exception):
    """A sweep that cannot be measured, with a one-line reason."""


@dataclass(frozen=True)
class Tank:
    """The tank at out as a parallel G, C and L at its resonance, g = G / (omega C)."""
    fc_hz: float
    c_farad: float
    l_henry: float
    g: float


@dataclass(frozen=True)
class Response:
    """The peak of a transfer and its -3 dB band."""
    peak_hz: float
    peak_db: float
    low_hz: float
    high_hz: float
    bandwidth_hz: float
    q: float
    phase_deg: float


def _samples(frequency_hz, values, what):
    frequency = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise MeasureError(f"frequency and {what} must be 1-D arrays of one length, "
                           f"not {frequency.shape} and {values.shape}")
    if len(frequency) < 3:
        raise MeasureError(f"fewer than 3 points ({len(frequency)})")

    garbled = ~(np.isfinite(frequency) & np.isfinite(values.real) & np.isfinite(values.imag))
    if garbled.any():
        index = int(np.flatnonzero(garbled)[0])
        raise MeasureError(f"non-finite value at sample {index}: frequency {frequency[index]!r}, "
                           f"{what} {values[index]!r}")

    steps = np.diff(frequency)
    if (steps <= 0).any():
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise MeasureError(f"frequencies not strictly ascending at sample {index} "
                           f"({frequency[index - 1]:.6g} then {frequency[index]:.6g} Hz)")
    if frequency[0] <= 0:
        raise MeasureError(f"frequencies must be positive, not {frequency[0]:.6g} Hz")
    return frequency, values


def tank_loss(frequency_hz, admittance):
    """fc, C, L and signed g of the tank from Y looking into out, sampled around resonance.

    fc is where Im(Y) crosses zero, found by linear interpolation, and C is half
    of dIm(Y)/domega over the bracketing interval. Exactly one crossing must lie
    within the samples. On an ideal tank the slope over the interval is off by
    up to half the relative frequency step, and C and g with it.
    """
    frequency, admittance = _samples(frequency_hz, admittance, "admittance")
    susceptance = admittance.imag
    omega = 2 * math.pi * frequency

    # Crossings of zero in either direction
    positive = susceptance >= 0
    crossings = np.flatnonzero(positive[:-1] != positive[1:])
    if len(crossings) == 0:
        raise MeasureError(f"no crossing: Im(Y) keeps one sign from {frequency[0]:.6g} "
                           f"to {frequency[-1]:.6g} Hz")
    if len(crossings) > 1:
        where = ", ".join(f"{frequency[index]:.6g}" for index in crossings)
        raise MeasureError(f"{len(crossings)} crossings of Im(Y), in the intervals from {where} Hz")

    # Resonance inside the bracketing interval
    index = int(crossings[0])
    slope = (susceptance[index + 1] - susceptance[index]) / (omega[index + 1] - omega[index])
    if not slope > 0:
        raise MeasureError(f"slope of Im(Y) is not positive at {frequency[index]:.6g} Hz "
                           f"({slope:.3g} S s), not a parallel resonance")
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    omega_c = omega[index] + fraction * (omega[index + 1] - omega[index])
    conductance = admittance.real[index] + fraction * (admittance.real[index + 1] - admittance.real[index])

    capacitance = slope / 2
    return Tank(fc_hz=float(omega_c / (2 * math.pi)), c_farad=float(capacitance),
                l_henry=float(1 / (omega_c ** 2 * capacitance)), g=float(conductance / (omega_c * capacitance)))


def _edge(frequency, magnitude, level, start, step):
    """The frequency where magnitude falls through level, searching from start by step."""
    index = start
    while 0 <= index + step < len(magnitude):
        if magnitude[index + step] < level:
            near, far = index, index + step
            fraction = (magnitude[near] - level) / (magnitude[near] - magnitude[far])
            return frequency[near] + fraction * (frequency[far] - frequency[near])
        index += step
    return None


def response(frequency_hz, transfer):
    """Peak, -3 dB band, loaded Q and phase at the peak of a complex transfer to out.

    The peak is the largest sample, so the sampling step bounds its error. The
    band edges are interpolated linearly in magnitude, nearest the peak on
    each side.
    """
    frequency, transfer = _samples(frequency_hz, transfer, "transfer")
    magnitude = np.abs(transfer)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] == 0:
        raise MeasureError("the transfer is zero at every sample")

    level = magnitude[peak] * HALF_POWER
    low = _edge(frequency, magnitude, level, peak, -1)
    high = _edge(frequency, magnitude, level, peak, +1)
    if low is None or high is None:
        side = "below" if low is None else "above"
        raise MeasureError(f"no -3 dB point {side} the peak at {frequency[peak]:.6g} Hz "
                           f"within {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")

    bandwidth = high - low
    return Response(peak_hz=float(frequency[peak]), peak_db=float(20 * np.log10(magnitude[peak])),
                    low_hz=float(low), high_hz=float(high), bandwidth_hz=float(bandwidth),
                    q=float(frequency[peak] / bandwidth),
                    phase_deg=float(np.degrees(np.angle(transfer[peak]))))


def loaded(g, x):
    """Loaded Q and mid-band gain, (1 / (x + g), x / (x + g)), of the tank fed through Rx."""
    if not (math.isfinite(g) and math.isfinite(x)):
        raise MeasureError(f"g = {g!r} and x = {x!r} must be finite")
    if x < 0:
        raise MeasureError(f"x = {x:g} is negative")
    total = x + g
    if total <= 0:
        raise MeasureError(f"x + g = {total:.4g}: the tank has net gain and no loaded Q")
    return 1 / total, x / total


def unity_hz(frequency_hz, gain):
    """The first frequency where a gain's magnitude falls through 1, by log interpolation."""
    frequency, values = _samples(frequency_hz, gain, "gain")
    magnitude = np.abs(values)
    if np.any(magnitude <= 0):
        raise MeasureError("the gain is zero at some point")
    for k in range(1, len(magnitude)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            a, b = math.log(magnitude[k - 1]), math.log(magnitude[k])
            share = a / (a - b)
            return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    raise MeasureError(f"the gain does not fall through 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
