"""gm/ID tables of the thick-oxide devices from batch ngspice sweeps."""

import concurrent.futures
import contextlib
import hashlib
import json
import os
import pathlib
import re
import shlex
import sys
import time

import numpy as np

from . import cli, files, ngspice, tables

WIDTH = 10.0
FINGERS = 2
SENSOR = 2e-12
BIAS_RESISTOR = 1e12
CAP_FREQUENCY = 1e6

VDS = (0.1, 0.2, 0.4, 0.8, 1.2, 1.65, 2.5, 3.3)
VSB = (0.0, 0.4, 0.8, 1.2)
VGS = tuple(round(0.025 * k, 3) for k in range(133))
FLOAT_VGS = VGS[::4]

DEVICES = {
    "sg13_hv_nmos": {"polarity": 1, "lengths": (0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0, 12.0, 20.0)},
    "sg13_hv_pmos": {"polarity": -1, "lengths": (0.40, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 8.0, 12.0, 20.0)},
}

CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ss_hot": ("mos_ss", 85),
    "ff_cold": ("mos_ff", -40),
    "ff_hot": ("mos_ff", 85),
}

QUANTITIES = tables.QUANTITIES

# drain current noise of every decade from 1 Hz to 1 MHz; the table keeps three, and all seven
# feed the fit of the thermal and flicker densities
SPECTRUM = ("sid_1hz", "sid_10hz", "sid_100hz", "sid_1khz", "sid_10khz", "sid_100khz", "sid_1mhz")
SWEPT = tuple(name for name in QUANTITIES if name not in ("thermal", "flicker")) + SPECTRUM[1:3] + SPECTRUM[4:6]
FLOAT_UNIT = "V2"

DATA = pathlib.Path(__file__).resolve().parents[1] / "data" / "gmid"

MODEL_FILES = ("cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib")

# kept VGS points rebuild the dropped ones within this part of the value (log quantities) or of
# the curve's span (linear ones)
THINNING = 0.01


class CharacterisationError(RuntimeError):
    pass


def vector(values):
    return " ".join(f"{value:g}" for value in values)


def header(device, length, corner, title):
    library, temperature = CORNERS[corner]
    return (f"{title} {device} l={length:g}u {corner}\n"
            f".lib cornerMOShv.lib {library}\n"
            f".temp {temperature}\n")


def control(device, vgs, names, body):
    """The .control loop over VSB, VDS and VGS around one bias point's lines, then the printout."""
    polarity = DEVICES[device]["polarity"]
    points = len(VSB) * len(VDS) * len(vgs)
    lines = [".control",
             f"compose vgs_axis values {vector(vgs)}",
             f"compose vds_axis values {vector(VDS)}",
             f"compose vsb_axis values {vector(VSB)}"]
    lines += [f"let {name} = vector({points})" for name in names]
    lines += ["let p = 0",
              "let i = 0",
              f"while i < {len(VSB)}",
              f"  alter vbulk dc = {-polarity}*vsb_axis[i]",
              "  let j = 0",
              f"  while j < {len(VDS)}",
              f"    alter vdrain dc = {polarity}*vds_axis[j]",
              "    let k = 0",
              f"    while k < {len(vgs)}",
              f"      alter vgate dc = {polarity}*vgs_axis[k]"]
    lines += [f"      {line}" for line in body]
    lines += ["      destroy all",
              "      let p = p + 1",
              "      let k = k + 1",
              "    end",
              "    let j = j + 1",
              "  end",
              "  let i = i + 1",
              "end",
              "set nobreak",
              "set width=4000",
              "set numdgt=9",
              f"print col {' '.join(names)}",
              ".endc",
              ".end"]
    return lines


def sweep_deck(device, length, corner):
    """Op, AC and .noise at every point of one length: three copies, each driven at one terminal."""
    instance = f"n.xg.n{device}"
    size = f"w={WIDTH:g}u l={length:g}u ng={FINGERS}"
    omega = f"(2*pi*{CAP_FREQUENCY:g})"
    lines = [header(device, length, corner, "characterisation sweep"),
             f"xg dg gg 0 bg {device} {size}",
             f"xd dd gd 0 bd {device} {size}",
             f"xb db gb 0 bb {device} {size}",
             "vgate gate 0 dc 0",
             "vdrain drain 0 dc 0",
             "vbulk bulk 0 dc 0",
             "vgate_g gg gate dc 0 ac 1",
             "vgate_d gd gate dc 0",
             "vgate_b gb gate dc 0",
             "vdrain_g drain dg dc 0",
             "vdrain_d dd drain dc 0 ac 1",
             "vdrain_b db drain dc 0",
             "vbulk_g bg bulk dc 0",
             "vbulk_d bd bulk dc 0",
             "vbulk_b bb bulk dc 0 ac 1",
             "* drain current of the first copy as a voltage, for .noise",
             "hnoise noise 0 vdrain_g 1"]
    body = [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
            f"let id[p] = abs(@{instance}[ids]) / {WIDTH:g}",
            f"let gm[p] = @{instance}[gm] / {WIDTH:g}",
            f"let gds[p] = @{instance}[gds] / {WIDTH:g}",
            f"let gmb[p] = @{instance}[gmb] / {WIDTH:g}",
            f"let vth[p] = @{instance}[vth]",
            f"let vdsat[p] = @{instance}[vdss]",
            f"let sid_op[p] = @{instance}[sid] / {WIDTH:g}",
            f"let sfl_op[p] = @{instance}[sfl] / {WIDTH:g}",
            f"let cgg[p] = -imag(i(vgate_g)) / {omega} / {WIDTH:g}",
            f"let cgd[p] = imag(i(vgate_d)) / {omega} / {WIDTH:g}",
            f"let cgb[p] = imag(i(vgate_b)) / {omega} / {WIDTH:g}",
            "let cgs[p] = cgg[p] - cgd[p] - cgb[p]",
            "destroy all",
            "noise v(noise) vgate_g dec 1 1 1e6"]
    body += [f"let {name}[p] = noise1.onoise_spectrum[{index}]^2 / {WIDTH:g}" for index, name in enumerate(SPECTRUM)]
    return "\n".join(lines + control(device, VGS, SWEPT, body)) + "\n"


def float_deck(device, length, corner):
    """Input-referred noise from 100 Hz to 10 kHz with the gate fed through the sensor.

    The source is held at its bias by a very large inductor, which is open in the band, so the
    device works as a follower with an ideal current source, and its bulk follows the source.
    The bias resistor is noiseless: only the device's own noise is kept.
    """
    lines = [header(device, length, corner, "characterisation floating gate"),
             f"xf df gf sf bf {device} w={WIDTH:g}u l={length:g}u ng={FINGERS}",
             "vdrain df 0 dc 0",
             "lfeed sf 0 1e15",
             "vbulk bf sf dc 0",
             "vgate gate 0 dc 0",
             f"rbias gf gate {BIAS_RESISTOR:g} noisy=0",
             f"csensor sig gf {SENSOR:g}",
             "vsig sig 0 dc 0 ac 1"]
    body = ["noise v(sf) vsig dec 10 100 10k",
            "let vn2_float[p] = noise2.inoise_total^2"]
    return "\n".join(lines + control(device, FLOAT_VGS, ["vn2_float"], body)) + "\n"


ROW = re.compile(r"^\d+\t")


def columns(text, names, count, source):
    """The vectors printed by 'print col', by name, each of exactly count values."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("Index"):
            current = line.split()[1:]
            for name in current:
                found.setdefault(name, [])
        elif current and ROW.match(line):
            cells = line.split()
            if len(cells) != len(current) + 1:
                raise CharacterisationError(f"{source}: unparsed row: {line.strip()}")
            for name, cell in zip(current, cells[1:]):
                try:
                    found[name].append(float(cell))
                except ValueError:
                    raise CharacterisationError(f"{source}: unparsed value {cell!r} of {name}") from None
    result = {}
    for name in names:
        values = np.array(found.get(name, []), dtype=np.float64)
        if values.size != count:
            raise CharacterisationError(f"{source}: {name} has {values.size} values, {count} expected")
        if not np.all(np.isfinite(values)):
            raise CharacterisationError(f"{source}: {name} holds a value that is not finite")
        result[name] = values
    return result


def run_length(device, length, corner, folder, kit=ngspice.KIT):
    """Both decks of one length in their own run folders; per-width arrays over (VSB, VDS, VGS)."""
    folder = pathlib.Path(folder) / f"{device}_{corner}_l{length:g}"
    sweep_folder, float_folder = folder / "sweep", folder / "float"
    for path, text in ((sweep_folder, sweep_deck(device, length, corner)),
                       (float_folder, float_deck(device, length, corner))):
        path.mkdir(parents=True, exist_ok=True)
        (path / "deck.sp").write_text(text)
    shape = (len(VSB), len(VDS), len(VGS))
    try:
        text = ngspice.execute(sweep_folder / "deck.sp", kit)
        sweep = columns(text, SWEPT, int(np.prod(shape)), f"{device} l={length:g}u {corner}")
        text = ngspice.execute(float_folder / "deck.sp", kit)
        floating = columns(text, ["vn2_float"], len(VSB) * len(VDS) * len(FLOAT_VGS),
                           f"{device} l={length:g}u {corner} floating gate")
    except ngspice.SimulationError as error:
        raise CharacterisationError(f"{device} l={length:g}u {corner}: {error}") from None
    result = {name: values.reshape(shape) for name, values in sweep.items()}
    result["vn2_float"] = floating["vn2_float"].reshape(len(VSB), len(VDS), len(FLOAT_VGS))
    return result


def model_digest(kit=ngspice.KIT):
    models = ngspice.kit_folder(kit) / "libs.tech" / "ngspice" / "models"
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        digest.update((models / name).read_bytes())
    return digest.hexdigest()[:16]


def kit_version(kit=ngspice.KIT):
    """The kit's release heading from its change log, with a digest of the hv MOS model files."""
    log = ngspice.kit_folder(kit) / "CHANGELOG.md"
    heading = next((line[3:].strip() for line in log.read_text().splitlines() if line.startswith("## ")), "unknown")
    return f"{kit} {heading}, hv MOS models {model_digest(kit)}"


def thin(axis, values, logarithmic, conducting, tolerance=THINNING):
    """Indices of the VGS points to keep for one quantity.

    Points are added where the worst error of rebuilding the dropped points by the lookup's
    interpolation lies, over every length, VSB and VDS, starting from the two ends, until no
    dropped point misses. Log quantities are judged in the lookup's own domain, linear ones
    against the span of their curve. Points where the device does not conduct are not judged.
    """
    axis = np.asarray(axis, dtype=np.float64)
    curves = np.asarray(values, dtype=np.float64).reshape(-1, axis.size)
    judged = np.asarray(conducting).reshape(-1, axis.size)
    if logarithmic:
        curves = tables.forward(curves, tables.floor(curves))
        bound = np.log1p(tolerance)
    else:
        span = np.ptp(curves, axis=-1, keepdims=True)
        curves = curves / np.where(span > 0, span, 1.0)
        bound = tolerance
    kept = [0, axis.size - 1]
    while True:
        rebuilt = tables.along(axis[sorted(kept)], curves[:, sorted(kept)])(axis)
        error = np.where(judged, np.abs(rebuilt - curves), 0.0).max(axis=0) / bound
        error[kept] = 0
        if error.max() <= 1:
            return sorted(kept)
        kept.append(int(np.argmax(error)))


def flicker_exponent(full, conducting):
    """The median exponent of the conducting points where 1 Hz, 1 kHz and 1 MHz give one.

    PSP103 has one flicker exponent per model (EF), so one number serves the whole table.
    """
    _, _, exponent = tables.split_noise(full["sid_1hz"], full["sid_1khz"], full["sid_1mhz"])
    exponent = exponent[conducting & np.isfinite(exponent)]
    if not exponent.size:
        raise CharacterisationError("no point gives a flicker exponent")
    return float(np.median(exponent))


def densities(swept, exponent):
    """The swept arrays with the thermal and flicker densities fitted to the noise spectrum added."""
    try:
        thermal, flicker = tables.fit_noise(np.stack([swept[name] for name in SPECTRUM], axis=-1), exponent)
    except (ValueError, np.linalg.LinAlgError) as error:
        raise CharacterisationError(f"noise fit: {error}") from None
    return {name: swept[name] for name in QUANTITIES if name in swept} | {"thermal": thermal, "flicker": flicker}


def assemble(device, corner, lengths, results, command, kit=ngspice.KIT):
    """One table from the runs of every length, each quantity thinned in VGS, as archive arrays."""
    full = {name: np.stack([results[length][name] for length in lengths]) for name in SWEPT}
    conducting = full["id"] >= tables.MINIMUM_ID
    exponent = flicker_exponent(full, conducting)
    full = {name: values.astype(np.float32) for name, values in densities(full, exponent).items()}
    for name, values in full.items():
        if not np.all(np.isfinite(values)):
            raise CharacterisationError(f"{device} {corner}: {name} holds a value that is not finite")
    axis = np.array(VGS, dtype=np.float32)
    floating = np.stack([results[length]["vn2_float"] for length in lengths]).astype(np.float32)
    table = {
        "device": np.array(device),
        "corner": np.array(corner),
        "process": np.array(CORNERS[corner][0]),
        "temperature": np.array(CORNERS[corner][1], dtype=np.float32),
        "width_um": np.array(WIDTH, dtype=np.float32),
        "fingers": np.array(FINGERS),
        "kit": np.array(kit),
        "kit_version": np.array(kit_version(kit)),
        "ngspice_version": np.array(ngspice.version()),
        "command": np.array(command),
        "units": np.array(json.dumps({name: unit for name, (unit, _) in QUANTITIES.items()}
                                     | {"vn2_float": FLOAT_UNIT, "l": "um", "vsb": "V", "vds": "V", "vgs": "V"})),
        "floors": np.array(json.dumps({name: tables.floor(full[name]) for name, (_, log) in QUANTITIES.items() if log}
                                      | {"vn2_float": tables.floor(floating)})),
        "minimum_id": np.array(tables.MINIMUM_ID, dtype=np.float32),
        "tolerance": np.array(THINNING, dtype=np.float32),
        "flicker_exponent": np.array(exponent, dtype=np.float32),
        "l": np.array(lengths, dtype=np.float32),
        "vsb": np.array(VSB, dtype=np.float32),
        "vds": np.array(VDS, dtype=np.float32),
        "vgs_vn2_float": np.array(FLOAT_VGS, dtype=np.float32),
        "vn2_float": floating,
    }
    for name, (_, logarithmic) in QUANTITIES.items():
        kept = thin(axis, full[name], logarithmic, conducting)
        table[f"vgs_{name}"] = axis[kept]
        table[name] = full[name][..., kept]
    return table


def write_tables(built, folder):
    """Every table through its own temporary file; the renames follow only once all are written."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    with contextlib.ExitStack() as stack:
        for name, table in built.items():
            paths.append(folder / f"{name}.npz")
            np.savez_compressed(stack.enter_context(files.replacing(paths[-1])), **table)
    return paths


def write_table(table, path):
    path = pathlib.Path(path)
    return write_tables({path.stem: table}, path.parent)[0]


def characterise(devices, corners, folder, output, jobs=1, lengths=None, command="", kit=ngspice.KIT,
                 progress=sys.stderr):
    """Run every deck, then write one table per device and corner; nothing is written on a failure."""
    for device in devices:
        if device not in DEVICES:
            raise CharacterisationError(f"no device {device}; known: {', '.join(DEVICES)}")
    for corner in corners:
        if corner not in CORNERS:
            raise CharacterisationError(f"no corner {corner}; known: {', '.join(CORNERS)}")
    ngspice.kit_folder(kit)
    chosen = {device: tuple(lengths or DEVICES[device]["lengths"]) for device in devices}
    runs = [(device, corner, length) for device in devices for corner in corners for length in chosen[device]]
    results = {}
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_length, device, length, corner, folder, kit): (device, corner, length)
                   for device, corner, length in runs}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                results[futures[future]] = future.result()
                device, corner, length = futures[future]
                if progress:
                    print(f"characterise: {done}/{len(runs)} runs, {device} {corner} l={length:g}u, "
                          f"{time.monotonic() - start:.0f} s", file=progress, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    built = {}
    for device in devices:
        for corner in corners:
            per_length = {length: results[device, corner, length] for length in chosen[device]}
            built[f"{device}_{corner}"] = assemble(device, corner, chosen[device], per_length, command, kit)
    return write_tables(built, output)


def main(argv):
    import argparse

    parser = argparse.ArgumentParser(prog="binsize characterise",
                                     description="gm/ID tables of the hv devices from batch ngspice")
    parser.add_argument("--device", action="append", choices=sorted(DEVICES), help="default: both")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="default: all five")
    parser.add_argument("--length", action="append", type=float, help="um; default: the whole L axis")
    parser.add_argument("-j", "--jobs", type=cli.job_count, default=os.cpu_count() or 1)
    parser.add_argument("--runs", default="build/characterise", help="folder of the run folders")
    parser.add_argument("--out", default=str(DATA), help="folder of the tables")
    parser.add_argument("--kit", default=ngspice.KIT)
    options = parser.parse_args(argv)
    # a table of some lengths only would take the place of a whole committed one
    if options.length and pathlib.Path(options.out).resolve() == DATA.resolve():
        parser.error(f"--length writes tables of those lengths only; give --out other than {DATA}")
    command = "binsize characterise " + " ".join(shlex.quote(word) for word in argv)
    try:
        written = characterise(options.device or list(DEVICES), options.corner or list(CORNERS), options.runs,
                               options.out, options.jobs, options.length, command.strip(), options.kit)
    except (CharacterisationError, ngspice.SimulationError) as error:
        raise SystemExit(f"binsize characterise: {error}") from None
    for path in written:
        print(path)
