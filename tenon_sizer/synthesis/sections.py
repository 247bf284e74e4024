import math
from dataclasses import dataclass

import numpy as np

from .bandpass import bandpass_zpk
from .prototype import SynthesisError


@dataclass(frozen=True)
class Section:
    """One bandpass biquad, k s / (s^2 + s w/Q + w^2), in the frequency unit of the centre."""

    frequency: float
    q: float
    ratio: float
    peak_gain: float
    poles: tuple

    @property
    def coefficient(self):
        return self.peak_gain * self.frequency / self.q

    @property
    def centre_gain(self):
        """Magnitude at the cascade's centre frequency."""
        detuning = 1 / self.ratio - self.ratio
        return self.peak_gain / math.sqrt(1 + (self.q * detuning) ** 2)

    def response(self, s):
        s = np.asarray(s, dtype=complex)
        return self.coefficient * s / (s * s + s * self.frequency / self.q + self.frequency**2)


def pair_conjugates(poles, tolerance=1e-9):
    """Group poles into conjugate pairs, two real poles counting as a pair.

    The pole with the greatest imaginary part takes the remaining pole nearest its conjugate,
    or a real pole the next real one, until none are left. Ties are broken on the real part,
    so the input order does not matter.
    """
    poles = np.asarray(poles, dtype=complex)
    if len(poles) % 2:
        raise SynthesisError(f"{len(poles)} poles cannot be grouped in pairs")

    def real(pole):
        return abs(pole.imag) <= tolerance * abs(pole)

    remaining = list(poles[np.lexsort((-poles.real, -poles.imag))])
    pairs = []
    while remaining:
        upper = remaining.pop(0)
        if real(upper):
            partner = next((index for index, pole in enumerate(remaining) if real(pole)), None)
            if partner is None:
                raise SynthesisError(f"real pole {upper.real:.6g} has no real partner")
        else:
            partner = min(range(len(remaining)), key=lambda index: abs(remaining[index] - np.conj(upper)))
            if abs(remaining[partner] - np.conj(upper)) > 1e-6 * abs(upper):
                raise SynthesisError(f"pole {upper:.6g} has no conjugate (nearest {remaining[partner]:.6g})")
        pairs.append((upper, remaining.pop(partner)))
    return pairs


def section_of(pair, centre):
    """Natural frequency and Q of a pair, read from s^2 + a1 s + a0; for a complex pair Q = |p| / (-2 Re p)."""
    upper, lower = pair
    linear = float(-(upper + lower).real)
    constant = float((upper * lower).real)
    if linear <= 0 or constant <= 0:
        raise SynthesisError(f"poles {upper:.6g} and {lower:.6g} are not a stable section")
    frequency = math.sqrt(constant)
    return frequency, frequency / linear, frequency / centre


def sections_from_poles(poles, centre, overall_gain):
    """Sections sorted by frequency, each with unit magnitude at the centre.

    The gain is split equally in dB. Every section gives 0 dB at w0, so the cascade does too,
    and a section's peak gain is sqrt(1 + Q^2 (1/r - r)^2). With Butterworth poles on the
    unit circle this equals the section's Q over the overall Q.
    """
    shapes = [section_of(pair, centre) + (pair,) for pair in pair_conjugates(poles)]
    shapes.sort(key=lambda shape: shape[:2])
    sections = []
    for frequency, q, ratio, pair in shapes:
        peak_gain = math.sqrt(1 + (q * (1 / ratio - ratio)) ** 2)
        sections.append(Section(frequency, q, ratio, peak_gain, pair))

    # Product of gains against B^n
    product = math.prod(section.coefficient for section in sections)
    if not math.isclose(product, overall_gain, rel_tol=1e-9):
        raise SynthesisError(f"section gains multiply to {product:.9g}, the filter's gain is {overall_gain:.9g}")
    return sections


def synthesize(order, q, centre=1.0):
    """Butterworth bandpass of the given order and overall Q as second-order sections."""
    _, poles, gain = bandpass_zpk(order, q, centre)
    return sections_from_poles(poles, centre, gain)


def cascade_response(sections, s):
    response = np.ones_like(np.asarray(s, dtype=complex))
    for section in sections:
        response = response * section.response(s)
    return response
