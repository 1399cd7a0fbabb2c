"""A table of a made-up square-law/exponential device, assembled by the real table writer."""

import math

import numpy as np

from binsize import characterise, tables

SLOPE = 1.3
THERMAL_VOLTAGE = 0.025852
BOLTZMANN = 1.380649e-23


def threshold(length, vsb):
    return 0.5 + 0.3 * (math.sqrt(0.8 + vsb) - math.sqrt(0.8)) + 0.02 / length


def device(length, vsb, vds, vgs):
    """Per-um ID, gm and gds of an EKV-like interpolation between weak and strong inversion."""
    x = (vgs - threshold(length, vsb)) / (2 * SLOPE * THERMAL_VOLTAGE)
    specific = 2e-7 / length
    soft = math.log1p(math.exp(x)) if x < 30 else x
    share = 1 / (1 + math.exp(-x)) if x > -700 else 0.0
    modulation = 1 + 0.05 * vds / length
    current = specific * soft ** 2 * modulation
    transconductance = specific * 2 * soft * share / (2 * SLOPE * THERMAL_VOLTAGE) * modulation
    return current, transconductance, specific * soft ** 2 * 0.05 / length


def gm_id(length, vsb, vgs):
    """gm/ID in closed form: share / (n UT soft), independent of VDS."""
    x = (vgs - threshold(length, vsb)) / (2 * SLOPE * THERMAL_VOLTAGE)
    return 1 / (1 + math.exp(-x)) / (SLOPE * THERMAL_VOLTAGE * math.log1p(math.exp(x)))


def results(lengths, exponent=1.0):
    found = {}
    shape = (len(characterise.VSB), len(characterise.VDS), len(characterise.VGS))
    for length in lengths:
        arrays = {name: np.zeros(shape) for name in characterise.SWEPT}
        for (i, vsb), (j, vds), (k, vgs) in ((a, b, c) for a in enumerate(characterise.VSB)
                                            for b in enumerate(characterise.VDS)
                                            for c in enumerate(characterise.VGS)):
            current, transconductance, output = device(length, vsb, vds, vgs)
            thermal = 4 * BOLTZMANN * 300.15 * 2 / 3 * transconductance + 1e-30
            flicker = 1e-9 * transconductance ** 2 / length + 1e-40
            values = {
                "id": current, "gm": transconductance, "gds": output, "gmb": 0.3 * transconductance,
                "vth": threshold(length, vsb), "vdsat": max(0.1, vgs - threshold(length, vsb)),
                "cgg": 2e-15 * length, "cgs": 1.2e-15 * length, "cgd": 0.3e-15, "cgb": 0.8e-15 * length - 0.3e-15,
                "sid_op": thermal, "sfl_op": flicker,
            }
            for name, frequency in zip(characterise.SPECTRUM, tables.NOISE_FREQUENCIES):
                values[name] = thermal + flicker / frequency ** exponent
            for name, value in values.items():
                arrays[name][i, j, k] = value
        arrays["vn2_float"] = np.full((len(characterise.VSB), len(characterise.VDS), len(characterise.FLOAT_VGS)),
                                      1e-11 / length)
        found[length] = arrays
    return found


def write(path, device_name="sg13_hv_pmos", lengths=(0.5, 1.0, 2.0, 4.0, 8.0), exponent=1.0):
    table = characterise.assemble(device_name, "tt", lengths, results(lengths, exponent), "tests.synthetic")
    return characterise.write_table(table, path)
