import math
import numbers

import numpy as np

from .prototype import SynthesisError, butterworth_poles, check_order


def check_positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SynthesisError(f"{name}: expected a number, found {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SynthesisError(f"{name}: {value} is not a positive number")
    return float(value)


def quadratic_roots(linear, constant):
    """Both roots of s^2 + linear s + constant for complex coefficients.

    The root away from cancellation comes from the formula and the other from the product
    of the roots, which keeps the smaller root's digits.
    """
    root = np.sqrt(linear * linear - 4 * constant + 0j)
    if (np.conj(linear) * root).real < 0:
        root = -root
    first = (-linear - root) / 2
    return first, constant / first


def transform_poles(prototype, centre, bandwidth):
    """Bandpass poles of s -> (s^2 + w0^2)/(B s): each prototype pole p gives the roots of s^2 - p B s + w0^2."""
    poles = []
    for pole in np.asarray(prototype, dtype=complex):
        poles.extend(quadratic_roots(-pole * bandwidth, centre * centre))
    return np.array(poles)


def bandpass_zpk(order, q, centre=1.0):
    """Zeros, poles and gain of the Butterworth bandpass of overall Q = w0/B, unit gain at w0."""
    order = check_order(order)
    q = check_positive(q, "q")
    centre = check_positive(centre, "centre frequency")
    bandwidth = centre / q
    poles = transform_poles(butterworth_poles(order), centre, bandwidth)
    return np.zeros(order), poles, bandwidth**order


def zpk_response(zeros, poles, gain, s):
    s = np.asarray(s, dtype=complex)[..., None]
    return gain * np.prod(s - np.asarray(zeros), axis=-1) / np.prod(s - np.asarray(poles), axis=-1)
