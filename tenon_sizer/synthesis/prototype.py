import numpy as np

from ..design import DesignError


class SynthesisError(DesignError):
    pass


def check_order(order):
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)):
        raise SynthesisError(f"order: expected a whole number, found {order!r}")
    if order < 1:
        raise SynthesisError(f"order: {order} is below 1")
    return int(order)


def butterworth_poles(order):
    """Left-half-plane poles of the order-n Butterworth low-pass at 1 rad/s, in the order k = 1..n."""
    order = check_order(order)
    angles = np.pi * (2 * np.arange(1, order + 1) - 1) / (2 * order)
    poles = -np.sin(angles) + 1j * np.cos(angles)

    # An odd order's middle pole is -1, which the cosine leaves with a residue of 1e-17
    if order % 2:
        poles[order // 2] = -1.0
    return poles
