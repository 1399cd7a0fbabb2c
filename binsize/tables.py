"""Interpolation domain of the gm/ID tables."""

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
