"""Interpolation domain of the gm/ID tables."""

import bisect

import numpy as np
from scipy.interpolate import PchipInterpolator

# quantity: (unit per um of width, interpolated on a log scale)
QUANTITIES = {
    "id": ("A/um", True),
    "gm": ("S/um", True),
    "gds": ("S/um", True),
    "gmb": ("S/um", True),
    "vth": ("V", False),
    "vdsat": ("V", False),
    "cgg": ("F/um", False),
    "cgs": ("F/um", False),
    "cgd": ("F/um", False),
    "cgb": ("F/um", False),
    "sid_1hz": ("A2/Hz/um", True),
    "sid_1khz": ("A2/Hz/um", True),
    "sid_1mhz": ("A2/Hz/um", True),
    "sid_op": ("A2/Hz/um", True),
    "sfl_op": ("A2/Hz/um", True),
    "thermal": ("A2/Hz/um", True),
    "flicker": ("A2/Hz/um", True),
}

# below this drain current density the device counts as off: the stored grid is not held to the
# thinning tolerance there and the lookup refuses such points
MINIMUM_ID = 1e-11

# a quantity that changes sign (gm and gmb of a device that is off) turns linear below this part
# of its largest value; a quantity that stays positive is logarithmic over its whole range
SIGNED_FLOOR = 1e-12


def floor(values):
    """The scale at which a quantity's domain turns from logarithmic to linear."""
    values = np.asarray(values, dtype=np.float64)
    if np.all(values > 0):
        return float(1e-3 * values.min())
    largest = float(np.max(np.abs(values)))
    return SIGNED_FLOOR * largest if largest > 0 else 1.0


def forward(values, scale):
    """A signed logarithm: ln(2x/scale) well above the scale, x/scale near zero."""
    return np.arcsinh(np.asarray(values, dtype=np.float64) / scale)


def inverse(values, scale):
    return scale * np.sinh(values)


def along(axis, curves):
    """The interpolation along one axis of the tables (PCHIP), the last axis of curves."""
    return PchipInterpolator(axis, curves, axis=-1)


def across(nodes, point):
    """The steps between the nodes that a point reads on one axis (one to four) and the weights of the
    terms of Across at the point, for Across."""
    nodes = [float(node) for node in nodes]
    steps, weights = [1.0] * 3, [0.0] * len(Across.TERMS)
    if len(nodes) == 1:
        weights[0] = 1.0
        return steps, weights
    if len(nodes) > 4:
        raise ValueError(f"{len(nodes)} nodes, at most 4 are read on an axis")
    found = [after - before for before, after in zip(nodes, nodes[1:])]
    steps[:len(found)] = found
    interval = min(max(bisect.bisect_right(nodes, point) - 1, 0), len(found) - 1)
    width = found[interval]
    t = (point - nodes[interval]) / width

    # cubic Hermite basis on the interval
    weights[interval] = 2 * t ** 3 - 3 * t ** 2 + 1
    weights[interval + 1] = 3 * t ** 2 - 2 * t ** 3
    for node, tangent in ((interval, t ** 3 - 2 * t ** 2 + t), (interval + 1, t ** 3 - t ** 2)):
        if len(nodes) == 2:
            term = "slope0"
        elif node in (0, len(nodes) - 1):
            term = f"edge{node}"
        else:
            term = f"inner{node}"
        weights[Across.TERMS.index(term)] += width * tangent
    return steps, weights


class Across:
    """along() through the few nodes that each of many points reads on one axis, at each point.

    Every point reads one to four nodes (the stencil of the lookup), padded to four by repeating
    its last node. The points are an axis of the values, followed by trailing axes and then the
    four nodes. steps and weights hold across() of every point. The derivatives at the nodes follow
    PchipInterpolator, so the two agree to rounding.
    """

    # the terms whose weighted sum is the value at a point
    TERMS = ("node0", "node1", "node2", "inner1", "inner2", "edge0", "edge2", "slope0")

    def __init__(self, steps, weights, trailing=0):
        steps, weights = np.asarray(steps, dtype=np.float64), np.asarray(weights, dtype=np.float64)
        used = np.any(weights != 0, axis=0)
        self.single = not used[1:].any()
        self.inner = bool(used[3:5].any())
        self.edges = [term for term in ("edge0", "edge2") if used[self.TERMS.index(term)]]
        self.linear = bool(used[7])
        columns = [0, 1, 2] + [3, 4] * self.inner + [self.TERMS.index(term) for term in self.edges] + [7] * self.linear
        shape = (len(steps),) + (1,) * trailing
        self.weights = weights[:, columns].reshape(shape + (len(columns),))
        self.steps = steps.reshape(shape + (3,))
        self.inverse = 1.0 / self.steps
        self.first = 2 * self.steps[..., 1:] + self.steps[..., :-1]
        self.second = self.steps[..., 1:] + 2 * self.steps[..., :-1]
        self.total = self.first + self.second

        # one-sided derivative at an end node from its own slope and the next one
        ends = [(0, 1) if term == "edge0" else (1, 0) for term in self.edges]
        self.names = ["inverse", "weights"] + ["first", "second", "total"] * self.inner
        if ends:
            step, other = (self.steps[..., [end[index] for end in ends]] for index in (0, 1))
            self.own, self.next = (2 * step + other) / (step + other), step / (step + other)
            self.slope = slice(ends[0][0], ends[0][0] + 1) if len(ends) == 1 else slice(0, 2)
            self.beyond = slice(ends[0][1], ends[0][1] + 1) if len(ends) == 1 else slice(1, None, -1)
            self.names += ["own", "next"]
        self.expanded = {}

    def _expanded(self, shape):
        """The constants spread over values of a shape, since numpy is slow to broadcast small arrays."""
        if shape not in self.expanded:
            self.expanded[shape] = {name: np.ascontiguousarray(np.broadcast_to(
                getattr(self, name), shape[:-1] + getattr(self, name).shape[-1:])) for name in self.names}
        return self.expanded[shape]

    def __call__(self, values):
        if self.single:
            return values[..., 0]
        constants = self._expanded(values.shape)
        slopes = np.diff(values, axis=-1) * constants["inverse"]
        terms = [values[..., :3]]
        if self.inner:
            before, after = slopes[..., :-1], slopes[..., 1:]
            with np.errstate(divide="ignore", invalid="ignore"):
                inner = constants["total"] / (constants["first"] / before + constants["second"] / after)

            # the product of the slopes stands in for PCHIP's sign test, as table slopes are far from underflow
            np.copyto(inner, 0.0, where=before * after <= 0)
            terms.append(inner)
        if self.edges:
            slope, beyond = slopes[..., self.slope], slopes[..., self.beyond]
            derivative = constants["own"] * slope - constants["next"] * beyond
            np.copyto(derivative, 3 * slope, where=(slope * beyond < 0) & (np.abs(derivative) > 3 * np.abs(slope)))
            np.copyto(derivative, 0.0, where=derivative * slope <= 0)
            terms.append(derivative)
        if self.linear:
            terms.append(slopes[..., :1])
        return np.einsum("...k,...k->...", np.concatenate(terms, axis=-1), constants["weights"])


# flicker exponents the three-point fit may return; outside it the fallback is used
EXPONENTS = (0.5, 2.0)


def flicker_ratio(exponent):
    """(S(1 kHz) - S(1 MHz)) / (S(1 Hz) - S(1 MHz)) of S = thermal + flicker / f^exponent."""
    return (1e-3 ** exponent - 1e-6 ** exponent) / (1 - 1e-6 ** exponent)


def split_noise(at_1hz, at_1khz, at_1mhz, fallback=np.nan):
    """Thermal density, flicker density at 1 Hz and flicker exponent from three .noise values.

    Exact for thermal + flicker / f^exponent. Where the exponent falls outside EXPONENTS, the
    fallback is taken.
    """
    at_1hz, at_1khz, at_1mhz = (np.asarray(value, dtype=np.float64) for value in (at_1hz, at_1khz, at_1mhz))
    span = at_1hz - at_1mhz
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(span > 0, (at_1khz - at_1mhz) / span, np.nan)
    fits = (ratio > flicker_ratio(EXPONENTS[1])) & (ratio < flicker_ratio(EXPONENTS[0]))
    low, high = np.full(ratio.shape, EXPONENTS[0]), np.full(ratio.shape, EXPONENTS[1])
    for _ in range(60):
        middle = (low + high) / 2
        falling = flicker_ratio(middle) > ratio
        low, high = np.where(falling, middle, low), np.where(falling, high, middle)
    exponent = np.where(fits, (low + high) / 2, fallback)
    flicker = span / (1 - 1e-6 ** exponent)
    return at_1mhz - flicker * 1e-6 ** exponent, flicker, exponent


NOISE_FREQUENCIES = (1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6)


def fit_noise(spectra, exponent):
    """Thermal density and flicker density at 1 Hz from the drain noise at every decade of NOISE_FREQUENCIES.

    The model is thermal + flicker / f^exponent + rise f^2, fitted by least squares on the
    relative error so that every decade counts alike. The rise term takes the noise that
    climbs above the transit frequency of a long device in weak inversion (63% above the
    thermal density at 1 MHz for a 20 um hv PMOS with an fT of 18 kHz,
    test_long_device_noise_rises_above_ft), which the 1 MHz value
    would otherwise pass on as thermal noise. The last axis of spectra is the frequency.
    """
    frequencies = np.array(NOISE_FREQUENCIES)
    spectra = np.asarray(spectra, dtype=np.float64)
    if spectra.shape[-1] != frequencies.size:
        raise ValueError(f"{spectra.shape[-1]} noise values per point, {frequencies.size} expected")
    if not np.all(np.isfinite(spectra) & (spectra > 0)):
        raise ValueError("a noise value is zero, negative or not finite")
    basis = np.stack([np.ones_like(frequencies), frequencies ** -exponent, (frequencies / frequencies[-1]) ** 2],
                     axis=-1)
    weighted = basis / spectra[..., None]
    normal = np.einsum("...ki,...kj->...ij", weighted, weighted)
    solution = np.linalg.solve(normal, weighted.sum(axis=-2)[..., None])[..., 0]
    return solution[..., 0], solution[..., 1]
