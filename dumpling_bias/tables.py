import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from spicelib import RawRead

from . import models, spec
from .errors import DesignError

FORMAT = 2  # 2 adds the noise densities
GENERATOR = "dumpling_bias.tables"

# DEVICES
WIDTHS = (1.0, 2.0, 5.0)  # finger width, um
LENGTHS = (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0)  # um


@dataclass(frozen=True)
class Device:
    name: str
    subcircuit: str
    polarity: str
    widths: tuple = WIDTHS
    lengths: tuple = LENGTHS

    @property
    def model(self):
        return "m" + self.subcircuit


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n"),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p"),
}

# RESISTORS
RESISTORS = {"res_high_po": {0.69: "sky130_fd_pr__res_high_po_0p69", 1.41: "sky130_fd_pr__res_high_po_1p41"}}
RESISTOR_LENGTHS = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0)  # um
RESISTOR_BIAS = 0.1  # V

# GRID
V_MAX = 1.8
VGS_STEP = 0.025
VDS_STEP = 0.05
VDS_FINE_STEP = 0.01  # below VDS_FINE_STOP, where weak-inversion currents bend within a few kT/q
VDS_FINE_STOP = 0.2

QUANTITIES = ("id_w", "gm_w", "gds_w", "cgg_w")
NOISE_QUANTITIES = ("sid_white_w", "sid_flicker_w", "flicker_ef")
UNITS = {"id_w": "A/um", "gm_w": "S/um", "gds_w": "S/um", "cgg_w": "F/um", "r": "Ohm",
         "sid_white_w": "A^2/Hz/um", "sid_flicker_w": "A^2/Hz/um", "flicker_ef": "1"}
GEOMETRIC = {"id_w": (True, False), "gm_w": (True, False), "gds_w": (True, True), "cgg_w": (False, False),
             "sid_white_w": (True, True), "sid_flicker_w": (True, True), "flicker_ef": (False, False)}  # log scale along V_GS, V_DS
COX_RANGE = (3e-15, 15e-15)  # F/um^2, the largest C_gg / (W L) of the sweep must fall inside

# NOISE GRID
NOISE_VGS_STEP = 0.05
NOISE_VDS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.2, 1.8)
FREQUENCIES = (1e3, 1e6)  # Hz, the flicker density is stored at the first
EXPONENT_VDS = 0.8  # V, the row of the noise grid that is run at both FREQUENCIES
EXPONENT_SPREAD = 0.01  # largest change of the flicker exponent along that row
WHITE_FLATNESS = 0.01  # largest relative change of the channel thermal noise between FREQUENCIES
NOISE_SPREAD = 10  # the white density must move at least this much over the noise grid

_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|unable to open|no such command|"
                    r"undefined parameter|too (few|many) parameters|could not find|singular matrix|timestep too small|"
                    r"transient op started")  # the fallback op can end far from the operating point
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def grid(step, start=0.0, stop=V_MAX):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + np.arange(count) * step, 9)


def sweeps():
    """The two V_DS segments of the sweep, each (V_GS values, V_DS values)."""
    fine = grid(VDS_FINE_STEP, 0.0, VDS_FINE_STOP)
    coarse = grid(VDS_STEP, VDS_FINE_STOP + VDS_STEP, V_MAX)
    return (grid(VGS_STEP), fine), (grid(VGS_STEP), coarse)


def vds_grid():
    return np.concatenate([vds for _, vds in sweeps()])


def noise_grid():
    """V_GS and V_DS values of the .noise runs, a coarser grid than the .dc sweeps."""
    return grid(NOISE_VGS_STEP), np.array(NOISE_VDS)


def noise_names(device, w, l):
    """Channel thermal and flicker contributions of one table device in the ngspice noise plot."""
    prefix = f"onoise.m.{instance(device, w, l)}.{device.model}"
    return f"{prefix}.id", f"{prefix}.1overf"


def noise_vectors():
    return [name for device in DEVICES.values() for w in device.widths for l in device.lengths for name in noise_names(device, w, l)]


def instance(device, w, l):
    return f"x{device.name}_w{tag(w)}_l{tag(l)}"


# NGSPICE
def version():
    try:
        done = subprocess.run([spec.ngspice(), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise DesignError(f"ngspice can't be started ({error})") from None
    match = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if match is None:
        raise DesignError("ngspice -v printed no version")
    return match[0]


def run(deck, folder, name):
    """Run one deck in batch mode in its own folder, and return the log text. Any error raises DesignError."""
    program = spec.ngspice()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(models.init())
    (folder / f"{name}.sp").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        try:
            done = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise DesignError(f"ngspice can't be started ({error})") from None
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if _ERROR.search(line)]
    if done.returncode != 0 or found:
        reason = found[0][:160] if found else f"exit code {done.returncode}"
        raise DesignError(f"ngspice failed in {folder}: {reason}")
    return text


# SWEEP DECK
def sweep_deck(corner):
    """One deck that sweeps every device of DEVICES and biases every resistor of RESISTORS."""
    lines = [f"* gm/ID tables at {corner.name}", models.header(corner).rstrip()]

    # The pfet gate and drain follow the sweep sources with the sign reversed, so
    # one nested sweep gives both polarities in magnitudes. vrail only measures current.
    lines += ["vgs g 0 dc 0 ac 1", "vds d 0 0", "vrail rail 0 0", "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]

    # The noise output is the sum of both sweep-source currents at one volt per
    # ampere, so each device's own contribution is its drain current noise.
    lines += ["hnfet sense 0 vds 1", "hpfet out sense vrail 1"]
    saves = ["v(g)", "v(d)", "v(gp)", "v(dp)", "i(vds)", "i(vrail)"]
    for device in DEVICES.values():
        for w in device.widths:
            for l in device.lengths:
                name = instance(device, w, l)
                terminals = "d g 0 0" if device.polarity == "n" else "dp gp rail rail"
                lines.append(f"{name} {terminals} {device.subcircuit} w={w:g} l={l:g}")
                saves += [f"@m.{name}.{device.model}[{parameter}]" for parameter in ("id", "gm", "gds", "cgg")]

    for resistor, widths in RESISTORS.items():
        for w, subcircuit in widths.items():
            for l in RESISTOR_LENGTHS:
                node = f"r_{tag(w)}_l{tag(l)}"
                lines += [f"v{node} {node} 0 {RESISTOR_BIAS:g}", f"x{node} {node} 0 0 {subcircuit} l={l:g}"]
                saves.append(f"i(v{node})")

    # ngspice 45 evaluates the BSIM4 charges at every point of a .dc sweep, so
    # C_gg comes straight from @m[cgg] here. The build checks it against C_ox W L.
    lines.append(".save " + " ".join(saves))
    lines.append(".control")
    for number, (vgs, vds) in enumerate(sweeps()):
        lines += [f"dc vgs {vgs[0]:g} {vgs[-1]:g} {VGS_STEP:g} vds {vds[0]:g} {vds[-1]:g} {vds[1] - vds[0]:g}", f"write sweep{number}.raw"]
    lines += noise_loop()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_loop():
    """Control lines that run .noise at every point of noise_grid and append each spectrum to noise.raw."""
    # delete all drops the .save list of the sweeps. onoise_total keeps the
    # integrated-noise plot from being empty, which ngspice calls an error, and
    # destroy all restarts the plot numbering, so each spectrum lands in noise1.
    lines = ["destroy all", "delete all", "save " + " ".join(noise_vectors()) + " onoise_total", "set appendwrite"]
    low, high = FREQUENCIES
    vgs_values, vds_values = noise_grid()
    for vds in vds_values:
        # A second frequency more than doubles the time of a run, so only the
        # EXPONENT_VDS row has one. BSIM4 takes the flicker exponent from the
        # model card, and read_noise checks that it holds along the row.
        frequencies = f"lin 2 {low:g} {high:g}" if vds == EXPONENT_VDS else f"lin 1 {low:g} {low:g}"
        lines.append(f"alter vds dc = {vds:g}")
        for vgs in vgs_values:
            # the final 1 (points per summary) keeps each device's own contributions
            lines += [f"alter vgs dc = {vgs:g}", f"noise v(out) vgs {frequencies} 1", "setplot noise1", "write noise.raw", "destroy all"]
    return lines


def read_raw(path, vgs, vds, names):
    """Vectors of one nested sweep as (V_DS, V_GS) arrays, each checked for presence, length and finite values."""
    shape = (len(vds), len(vgs))
    try:
        raw = RawRead(str(path), verbose=False)
        traces = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:  # spicelib raises bare exceptions on a truncated file
        raise DesignError(f"{path}: not a readable raw file ({error})") from None

    found = {}
    for name in names:
        key = next((key for key in (name, f"i({name})") if key in traces), None)
        if key is None:
            raise DesignError(f"{path}: vector {name} is missing")
        values = np.real(np.asarray(raw.get_trace(traces[key]).get_wave(), dtype=complex))
        if values.size != shape[0] * shape[1]:
            raise DesignError(f"{path}: vector {name} has {values.size} points, {shape[0] * shape[1]} expected")
        if not np.all(np.isfinite(values)):
            raise DesignError(f"{path}: vector {name} is not finite everywhere")
        found[name] = values.reshape(shape)

    for gate, drain, sign in (("v(g)", "v(d)", 1), ("v(gp)", "v(dp)", -1)):
        if np.abs(sign * found[gate] - vgs[None, :]).max() > 1e-6 or np.abs(sign * found[drain] - vds[:, None]).max() > 1e-6:
            raise DesignError(f"{path}: the sweep does not lie on the expected grid")
    return found


def read_sweep(folder):
    """Table arrays from the raw files of sweep_deck, checked and joined along V_DS."""
    names = ["v(g)", "v(d)", "v(gp)", "v(dp)", "i(vds)", "i(vrail)"]
    for device in DEVICES.values():
        for w in device.widths:
            for l in device.lengths:
                names += [f"@m.{instance(device, w, l)}.{device.model}[{parameter}]" for parameter in ("id", "gm", "gds", "cgg")]
    for widths in RESISTORS.values():
        names += [f"i(vr_{tag(w)}_l{tag(l)})" for w in widths for l in RESISTOR_LENGTHS]
    parts = [read_raw(Path(folder) / f"sweep{number}.raw", vgs, vds, names) for number, (vgs, vds) in enumerate(sweeps())]
    vector = {name: np.concatenate([part[name] for part in parts]) for name in names}

    vgs, vds = grid(VGS_STEP), vds_grid()
    arrays = {"vgs": vgs, "vds": vds}
    totals = {"n": 0.0, "p": 0.0}
    for device in DEVICES.values():
        blocks = {quantity: np.empty((len(device.widths), len(device.lengths), len(vds), len(vgs))) for quantity in QUANTITIES}
        for i, w in enumerate(device.widths):
            for j, l in enumerate(device.lengths):
                prefix = f"@m.{instance(device, w, l)}.{device.model}"
                values = [vector[f"{prefix}[{parameter}]"] for parameter in ("id", "gm", "gds", "cgg")]
                totals[device.polarity] = totals[device.polarity] + values[0]
                for quantity, value in zip(QUANTITIES, values):
                    blocks[quantity][i, j] = value / w
        for quantity, block in blocks.items():
            arrays[f"{device.name}.{quantity}"] = block
        arrays[f"{device.name}.w"] = np.array(device.widths)
        arrays[f"{device.name}.l"] = np.array(device.lengths)

    # Kirchhoff at the sweep sources catches a wrong sign or a missing part of @m[id]
    for polarity, source in (("n", "i(vds)"), ("p", "i(vrail)")):
        if np.any(np.abs(vector[source] + totals[polarity]) > 1e-3 * np.abs(totals[polarity]) + 1e-9):
            raise DesignError(f"{folder}: the {polarity}fet drain currents do not add up to the current of {source[2:-1]}")

    for resistor, widths in RESISTORS.items():
        values = np.empty((len(widths), len(RESISTOR_LENGTHS)))
        for i, w in enumerate(widths):
            for j, l in enumerate(RESISTOR_LENGTHS):
                current = vector[f"i(vr_{tag(w)}_l{tag(l)})"]
                if current.max() - current.min() > 1e-9 * abs(current[0, 0]) or current[0, 0] >= 0:
                    raise DesignError(f"{folder}: current of {resistor} w={w:g} l={l:g} is not a steady load current")
                values[i, j] = RESISTOR_BIAS / -current[0, 0]
        arrays[f"{resistor}.w"] = np.array(list(widths))
        arrays[f"{resistor}.l"] = np.array(RESISTOR_LENGTHS)
        arrays[f"{resistor}.r"] = values

    arrays.update(read_noise(folder))
    return arrays


def read_plots(path):
    """Every plot of a binary raw file that ngspice appended to, as (plot name, vector names, values of shape points x vectors)."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DesignError(f"{path}: not a readable raw file ({error})") from None
    plots, position = [], 0
    while position < len(data):
        end = data.find(b"Binary:\n", position)
        if end < 0:
            raise DesignError(f"{path}: plot {len(plots) + 1} has no binary data")
        header = data[position:end].decode(errors="replace").split("\n")
        try:
            fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
            count, length = int(fields["No. Variables"]), int(fields["No. Points"])
            names = [line.split("\t")[2] for line in header if line.startswith("\t")]
            plot = fields["Plotname"].strip()
            real = fields["Flags"].strip() == "real"
        except (KeyError, ValueError, IndexError) as error:
            raise DesignError(f"{path}: header of plot {len(plots) + 1} is garbled ({error})") from None
        start = end + len(b"Binary:\n")
        size = count * length * 8
        if not real or len(names) != count or start + size > len(data):
            raise DesignError(f"{path}: plot {len(plots) + 1} is not {count} real vectors of {length} points")
        values = np.frombuffer(data, dtype=np.float64, count=count * length, offset=start).reshape(length, count)
        plots.append((plot, names, values))
        position = start + size
    return plots


def read_noise(folder):
    """Noise arrays per um from noise.raw of sweep_deck: channel thermal density, flicker density at FREQUENCIES[0]
    and flicker exponent, the last found on the EXPONENT_VDS row and copied to every row."""
    path = Path(folder) / "noise.raw"
    plots = read_plots(path)
    vgs, vds = noise_grid()
    if len(plots) != len(vds) * len(vgs):
        raise DesignError(f"{path}: {len(plots)} noise runs, {len(vds) * len(vgs)} expected")

    # Contributions in the noise plot are amplitude densities, in V/sqrt(Hz) at one volt per ampere
    wanted = noise_vectors()
    exponent_row = int(np.flatnonzero(np.isclose(vds, EXPONENT_VDS))[0])
    low, high = np.empty((len(vds), len(vgs), len(wanted))), np.empty((len(vgs), len(wanted)))
    for k, (plot, names, values) in enumerate(plots):
        row, column = divmod(k, len(vgs))
        frequencies = FREQUENCIES if row == exponent_row else FREQUENCIES[:1]
        where = f"{path}: noise run {k + 1} (|V_GS| = {vgs[column]:g} V, |V_DS| = {vds[row]:g} V)"
        if plot != "Noise Spectral Density Curves" or names[0] != "frequency" or values.shape[0] != len(frequencies) \
                or not np.allclose(values[:, 0], frequencies):
            raise DesignError(f"{where} is not a noise spectrum at {' and '.join(f'{f:g}' for f in frequencies)} Hz")
        index = {name.lower(): position for position, name in enumerate(names)}
        missing = [name for name in wanted if name.lower() not in index]
        if missing:
            raise DesignError(f"{where} has no vector {missing[0]}")
        spectrum = values[:, [index[name.lower()] for name in wanted]]
        if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise DesignError(f"{where} has a noise density that is negative or not finite")
        low[row, column] = spectrum[0] ** 2
        if row == exponent_row:
            high[column] = spectrum[1] ** 2

    arrays = {"noise_vgs": vgs, "noise_vds": vds}
    column = 0
    for device in DEVICES.values():
        blocks = {quantity: np.empty((len(device.widths), len(device.lengths), len(vds), len(vgs))) for quantity in NOISE_QUANTITIES}
        for i, w in enumerate(device.widths):
            for j, l in enumerate(device.lengths):
                white, flicker = low[..., column], low[..., column + 1]
                where = f"{path}: {device.name} W={w:g} L={l:g} at |V_DS| = {EXPONENT_VDS:g} V"
                if np.any(np.abs(high[:, column] - white[exponent_row]) > WHITE_FLATNESS * white[exponent_row]):
                    raise DesignError(f"{where}: the channel thermal noise changes between {FREQUENCIES[0]:g} and {FREQUENCIES[1]:g} Hz")
                if np.any(flicker[exponent_row] <= 0) or np.any(high[:, column + 1] <= 0):
                    raise DesignError(f"{where}: the flicker noise is zero, so its exponent can't be found")
                exponent = np.log(flicker[exponent_row] / high[:, column + 1]) / np.log(FREQUENCIES[1] / FREQUENCIES[0])
                if exponent.max() - exponent.min() > EXPONENT_SPREAD:
                    raise DesignError(f"{where}: the flicker exponent moves from {exponent.min():.3f} to {exponent.max():.3f} "
                                      "along the row, so the row can't stand for the grid")
                blocks["sid_white_w"][i, j] = white / w
                blocks["sid_flicker_w"][i, j] = flicker / w
                blocks["flicker_ef"][i, j] = exponent
                column += 2
        for quantity, block in blocks.items():
            arrays[f"{device.name}.{quantity}"] = block
    return arrays


def check_sweep(arrays):
    """Physical sanity of a fresh sweep, so that a dead C_gg, a flipped current or a noise run that missed its bias never reaches a table."""
    for device in DEVICES.values():
        current, capacitance = arrays[f"{device.name}.id_w"], arrays[f"{device.name}.cgg_w"]
        if np.any(current[..., -1, -1] <= 0):
            raise DesignError(f"{device.name}: drain current at |V_GS| = |V_DS| = {V_MAX:g} V is not positive")
        if np.any(capacitance <= 0):
            raise DesignError(f"{device.name}: C_gg is zero or negative in the sweep, so ngspice computed no charges")
        for j, l in enumerate(arrays[f"{device.name}.l"]):
            largest = capacitance[:, j].max(axis=(1, 2)) / l
            outside = largest[(largest < COX_RANGE[0]) | (largest > COX_RANGE[1])]
            if outside.size:
                raise DesignError(f"{device.name} L={l:g}: largest C_gg/(W L) of {outside[0] * 1e15:.2f} fF/um^2 "
                                  f"is outside {COX_RANGE[0] * 1e15:g} to {COX_RANGE[1] * 1e15:g} fF/um^2")
            spread = capacitance[:, j].max(axis=(1, 2)) / capacitance[:, j].min(axis=(1, 2))
            if np.any(spread < 1.5):
                raise DesignError(f"{device.name} L={l:g}: C_gg hardly moves with bias, so it is not being evaluated")

        # noise densities
        vgs, vds = arrays["noise_vgs"], arrays["noise_vds"]
        flowing = on_noise_grid(arrays, current) > 0
        for quantity in ("sid_white_w", "sid_flicker_w"):
            bad = np.argwhere((arrays[f"{device.name}.{quantity}"] <= 0) & flowing)
            if bad.size:
                i, j, row, column = bad[0]
                raise DesignError(f"{device.name} W={arrays[f'{device.name}.w'][i]:g} L={arrays[f'{device.name}.l'][j]:g}: "
                                  f"{quantity} is zero or negative at |V_GS| = {vgs[column]:g} V, |V_DS| = {vds[row]:g} V, "
                                  "where drain current flows")
        white = np.where(flowing, arrays[f"{device.name}.sid_white_w"], np.nan)
        spread = np.nanmax(white, axis=(2, 3)) / np.nanmin(white, axis=(2, 3))
        if not np.all(spread >= NOISE_SPREAD):
            raise DesignError(f"{device.name}: the white noise hardly moves with bias, so the noise runs did not follow the sweep")


def on_noise_grid(arrays, block):
    """A block on the table grid (..., V_DS, V_GS), linear onto the noise grid."""
    rows = np.apply_along_axis(lambda values: np.interp(arrays["noise_vds"], arrays["vds"], values), -2, block)
    return np.apply_along_axis(lambda values: np.interp(arrays["noise_vgs"], arrays["vgs"], values), -1, rows)


# STORAGE
def write_folder(folder, arrays, meta):
    """Write table.npz and meta.json into a fresh folder that replaces the old one only once complete."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    temporary = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", suffix=".tmp", dir=folder.parent))
    try:
        np.savez_compressed(temporary / "table.npz", **arrays)
        (temporary / "meta.json").write_text(json.dumps(meta, indent=1) + "\n")
        temporary.chmod(0o755)
        old = folder.parent / f".{folder.name}.{os.getpid()}.{threading.get_ident()}.old"
        if folder.exists():
            folder.rename(old)
        temporary.rename(folder)
        shutil.rmtree(old, ignore_errors=True)
    except BaseException:
        shutil.rmtree(temporary, ignore_errors=True)
        raise
    return folder


def describe(corner):
    return {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "res": corner.res, "cap": corner.cap}


def layout(arrays):
    """The part of meta.json that says what table.npz holds."""
    return {
        "grid": {axis: {"start": float(arrays[axis][0]), "stop": float(arrays[axis][-1]), "count": len(arrays[axis])}
                 for axis in ("vgs", "vds")},
        "devices": {device.name: {"subcircuit": device.subcircuit, "w": arrays[f"{device.name}.w"].tolist(),
                                  "l": arrays[f"{device.name}.l"].tolist()}
                    for device in DEVICES.values() if f"{device.name}.w" in arrays},
        "resistors": {name: {"subcircuits": {f"{w:g}": subcircuit for w, subcircuit in widths.items()},
                             "w": arrays[f"{name}.w"].tolist(), "l": arrays[f"{name}.l"].tolist()}
                      for name, widths in RESISTORS.items() if f"{name}.w" in arrays},
        "quantities": list(QUANTITIES),
        "units": UNITS,
        "noise": {
            "quantities": list(NOISE_QUANTITIES),
            "grid": {"vgs": {"start": float(arrays["noise_vgs"][0]), "stop": float(arrays["noise_vgs"][-1]),
                             "count": len(arrays["noise_vgs"])},
                     "vds": arrays["noise_vds"].tolist()},
            "storage": "on the noise grid (noise_vgs, noise_vds in table.npz), not on the table grid; "
                       "lookup interpolates there and gives nan outside it",
            "frequencies": list(FREQUENCIES),
            "flicker": f"S(f) = sid_flicker_w * ({FREQUENCIES[0]:g} / f) ** flicker_ef",
            "exponent": f"found between the frequencies at every |V_GS| of |V_DS| = {EXPONENT_VDS:g} V and copied to the other rows, "
                        "since BSIM4 takes it from the model card",
            "source": "ngspice .noise, the id and 1overf contributions of each BSIM4 instance to its drain current",
        },
    }


def planned_layout():
    """layout() of a table that the current DEVICES, RESISTORS and grid would give."""
    arrays = {"vgs": grid(VGS_STEP), "vds": vds_grid()}
    arrays["noise_vgs"], arrays["noise_vds"] = noise_grid()
    for device in DEVICES.values():
        arrays[f"{device.name}.w"], arrays[f"{device.name}.l"] = np.array(device.widths), np.array(device.lengths)
    for name, widths in RESISTORS.items():
        arrays[f"{name}.w"], arrays[f"{name}.l"] = np.array(list(widths)), np.array(RESISTOR_LENGTHS)
    return layout(arrays)


def points(arrays, prefix=""):
    """Device bias points on the table grid, or on the noise grid with prefix 'noise_'."""
    count = 0
    for device in DEVICES.values():
        if f"{device.name}.id_w" in arrays:
            count += arrays[f"{device.name}.id_w"][..., 0, 0].size * len(arrays[f"{prefix}vgs"]) * len(arrays[f"{prefix}vds"])
    return count


# BUILD
def build_corner(corner, out_dir="build/tables", build_id=None, ngspice_version=None):
    """Sweep every table device at one corner in a single ngspice run and write out_dir/NAME/."""
    started = time.time()
    out_dir = Path(out_dir)
    folder = out_dir / "runs" / corner.name
    run(sweep_deck(corner), folder, "sweep")

    arrays = read_sweep(folder)
    check_sweep(arrays)
    finished = time.time()
    meta = {
        "generator": GENERATOR,
        "format": FORMAT,
        "corner": describe(corner),
        "kit": models.KIT,
        "library": str(models.library()),
        "ngspice": ngspice_version or version(),
        **layout(arrays),
        "points": points(arrays),
        "noise_points": points(arrays, "noise_"),
        "build": {"id": build_id or f"{started:.6f}", "started": started, "finished": finished,
                  "wall_s": round(finished - started, 3)},
    }
    return write_folder(out_dir / corner.name, arrays, meta), finished - started


def jobs_from(jobs=None):
    if jobs is None:
        text = os.environ.get("JOBS")
        if not text:
            return os.cpu_count() or 1
        try:
            jobs = int(text)
        except ValueError:
            raise DesignError(f"JOBS={text!r} is not a whole number") from None
    if int(jobs) < 1:
        raise DesignError(f"jobs must be 1 or more, not {jobs}")
    return int(jobs)


def build(corners, root="build/tables", jobs=None):
    """Build the corners side by side, one ngspice process each. Returns {name: (folder, wall seconds)}."""
    corners = list(corners)
    if not corners:
        raise DesignError("no corner to build")
    workers = jobs_from(jobs)
    spec.pdk_root()
    models.library()
    program = version()
    build_id = f"{time.time():.6f}"

    def one(corner):
        try:
            return build_corner(corner, root, build_id, program)
        except DesignError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip((corner.name for corner in corners), pool.map(one, corners)))
    failed = [f"{name}: {result}" for name, result in results.items() if isinstance(result, DesignError)]
    if failed:
        raise DesignError("; ".join(failed))
    return results


# LOADING
class Table:
    def __init__(self, corner, meta, arrays, folder):
        self.corner = corner
        self.meta = meta
        self.arrays = arrays
        self.folder = folder
        self.vgs = arrays["vgs"]
        self.vds = arrays["vds"]
        self.noise_vgs = arrays["noise_vgs"]
        self.noise_vds = arrays["noise_vds"]
        self._places = {}

    def __repr__(self):
        return f"Table({self.corner!r}, {self.folder})"

    def devices(self):
        return list(self.meta["devices"])

    def widths(self, device):
        return self._device(device)["w"]

    def lengths(self, device):
        return self._device(device)["l"]

    def _device(self, device):
        if device not in self.meta["devices"]:
            raise DesignError(f"unknown device '{device}' (the {self.corner} table has {', '.join(self.meta['devices'])})")
        return self.meta["devices"][device]

    def _index(self, device, w, l):
        entry = self._device(device)
        i = next((i for i, value in enumerate(entry["w"]) if abs(value - w) < 1e-9), None)
        if i is None:
            raise DesignError(f"{device}: W={w:g} um is not in the {self.corner} table (it has {', '.join(f'{v:g}' for v in entry['w'])})")
        j = next((j for j, value in enumerate(entry["l"]) if abs(value - l) < 1e-9), None)
        if j is None:
            raise DesignError(f"{device}: L={l:g} um is not in the {self.corner} table (it has {', '.join(f'{v:g}' for v in entry['l'])})")
        return i, j

    def _block(self, device, w, l, quantity):
        key = (device, w, l)
        if key not in self._places:
            self._places[key] = self._index(device, w, l)
        i, j = self._places[key]
        return self.arrays[f"{device}.{quantity}"][i, j]

    def _column(self, block, quantity, vds):
        """Values at every grid V_GS for one V_DS, blended along V_DS as _value does."""
        j, t = locate(self.vds, vds, "|V_DS|")
        return blend(block[j], block[j + 1], t, GEOMETRIC[quantity][1])

    def _value(self, block, quantity, place):
        i, s, j, t = place
        along_vgs, along_vds = GEOMETRIC[quantity]
        rows = [blend(block[row, i], block[row, i + 1], s, along_vgs) for row in (j, j + 1)]
        return float(blend(rows[0], rows[1], t, along_vds))

    def _place(self, vgs, vds):
        return locate(self.vgs, vgs, "|V_GS|") + locate(self.vds, vds, "|V_DS|")

    def lookup(self, device, w, l, vgs, vds):
        """Per-um values at a bias point (magnitudes for the pfet). Ratios are nan where no drain current flows,
        and the noise densities are nan outside the noise grid (below its lowest |V_DS|)."""
        blocks = {quantity: self._block(device, w, l, quantity) for quantity in QUANTITIES}
        place = self._place(vgs, vds)
        values = {quantity: self._value(block, quantity, place) for quantity, block in blocks.items()}
        flowing = values["id_w"] > 0 and vds > 0
        values["gm_id"] = values["gm_w"] / values["id_w"] if flowing else math.nan
        values["gds_id"] = values["gds_w"] / values["id_w"] if flowing else math.nan
        values["ft"] = values["gm_w"] / (2 * math.pi * values["cgg_w"])

        inside = all(axis[0] - 1e-9 <= value <= axis[-1] + 1e-9 for axis, value in ((self.noise_vgs, vgs), (self.noise_vds, vds)))
        if inside:
            place = locate(self.noise_vgs, vgs, "|V_GS|") + locate(self.noise_vds, vds, "|V_DS|")
        for quantity in NOISE_QUANTITIES:
            values[quantity] = self._value(self._block(device, w, l, quantity), quantity, place) if inside else math.nan
        return values

    def vgs_for(self, device, w, l, vds, id_w=None, gm_id=None):
        """|V_GS| that gives the current density id_w or the ratio gm_id at |V_DS|, on the strong-inversion side of the gm/I_D peak."""
        if (id_w is None) == (gm_id is None):
            raise DesignError("vgs_for takes exactly one of id_w and gm_id")
        where = f"{device} W={w:g} L={l:g} at |V_DS|={vds:g} V"
        current_block = self._block(device, w, l, "id_w")
        current = self._column(current_block, "id_w", vds)

        if id_w is not None:
            target, name, start = float(id_w), "I_D/W", 0
            samples = current

            def value(vgs):
                return self._value(current_block, "id_w", self._place(vgs, vds))
        else:
            if vds <= 0:
                raise DesignError(f"{where}: no drain current flows, so gm/I_D is undefined")
            gm_block = self._block(device, w, l, "gm_w")
            transconductance = self._column(gm_block, "gm_w", vds)
            with np.errstate(divide="ignore", invalid="ignore"):
                samples = np.where(current > 0, transconductance / current, -np.inf)
            target, name, start = float(gm_id), "gm/I_D", int(np.argmax(samples))

            def value(vgs):
                place = self._place(vgs, vds)
                return self._value(gm_block, "gm_w", place) / self._value(current_block, "id_w", place)

        valid = samples[start:][np.isfinite(samples[start:])]
        if not math.isfinite(target) or valid.size == 0 or not valid.min() <= target <= valid.max():
            span = f"{valid.min():.4g} to {valid.max():.4g}" if valid.size else "nothing"
            raise DesignError(f"{where}: {name} = {target:.4g} is outside the table ({span})")
        for k in range(start, len(self.vgs) - 1):
            if np.isfinite(samples[k]) and (samples[k] - target) * (samples[k + 1] - target) <= 0:
                if samples[k] == target:
                    return float(self.vgs[k])
                return float(brentq(lambda vgs: value(vgs) - target, self.vgs[k], self.vgs[k + 1], xtol=1e-9))
        raise DesignError(f"{where}: {name} = {target:.4g} is not reached")

    def resistor(self, name, w, l):
        """Resistance in ohms of one segment, linear in l between the swept lengths."""
        if name not in self.meta["resistors"]:
            raise DesignError(f"unknown resistor '{name}' (the {self.corner} table has {', '.join(self.meta['resistors'])})")
        widths, lengths = self.arrays[f"{name}.w"], self.arrays[f"{name}.l"]
        i = next((i for i, value in enumerate(widths) if abs(value - w) < 1e-9), None)
        if i is None:
            raise DesignError(f"{name}: w={w:g} um is not in the table (it has {', '.join(f'{v:g}' for v in widths)})")
        if not lengths[0] - 1e-9 <= l <= lengths[-1] + 1e-9:
            raise DesignError(f"{name}: l={l:g} um is outside the table ({lengths[0]:g} to {lengths[-1]:g} um)")
        return float(np.interp(l, lengths, self.arrays[f"{name}.r"][i]))


def blend(low, high, fraction, geometric):
    """Linear, or geometric where both ends are positive."""
    if np.ndim(low) == 0:
        if geometric and low > 0 and high > 0:
            return low * (high / low) ** fraction
        return low + (high - low) * fraction
    linear = low + (high - low) * fraction
    if not geometric:
        return linear
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where((low > 0) & (high > 0), low * (high / np.where(low > 0, low, 1.0)) ** fraction, linear)


def locate(axis, value, name):
    if not math.isfinite(value) or not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise DesignError(f"{name} = {value:g} V is outside the table ({axis[0]:g} to {axis[-1]:g} V)")
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, min(max(fraction, 0.0), 1.0)


def load(root, corner_name):
    """The table of one corner. A missing or garbled file, or a hole in the table, raises DesignError."""
    folder = Path(root) / corner_name
    if not folder.is_dir():
        raise DesignError(f"no table for corner '{corner_name}' in {root} (build it with python -m dumpling_bias.tables)")
    for name in ("meta.json", "table.npz"):
        if not (folder / name).is_file():
            raise DesignError(f"{folder}: {name} is missing")

    try:
        meta = json.loads((folder / "meta.json").read_text())
        if meta["format"] != FORMAT:
            raise DesignError(f"{folder}: the table has format {meta['format']}, not format {FORMAT} with the noise densities "
                              "(rebuild it with python -m dumpling_bias.tables)")
        if meta["corner"]["name"] != corner_name:
            raise ValueError(f"corner {meta['corner']['name']}")
        devices, resistors = ({name: {"w": [float(value) for value in entry["w"]], "l": [float(value) for value in entry["l"]]}
                               for name, entry in meta[part].items()} for part in ("devices", "resistors"))
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise DesignError(f"{folder / 'meta.json'}: garbled ({error})") from None

    try:
        with np.load(folder / "table.npz", allow_pickle=False) as stored:
            arrays = {key: np.asarray(stored[key], dtype=float) for key in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise DesignError(f"{folder / 'table.npz'}: garbled ({error})") from None

    def need(key, shape):
        if key not in arrays:
            raise DesignError(f"{folder / 'table.npz'}: array {key} is missing")
        if arrays[key].shape != shape:
            raise DesignError(f"{folder / 'table.npz'}: array {key} has shape {arrays[key].shape}, {shape} expected")
        bad = np.argwhere(~np.isfinite(arrays[key]))
        if bad.size:
            raise DesignError(f"{folder / 'table.npz'}: {key} has a hole (NaN or inf) at index {tuple(int(k) for k in bad[0])}")
        return arrays[key]

    axes = ("vgs", "vds", "noise_vgs", "noise_vds")
    try:
        sizes = {axis: arrays[axis].size for axis in axes}
    except KeyError as error:
        raise DesignError(f"{folder / 'table.npz'}: array {error.args[0]} is missing") from None
    for axis, size in sizes.items():
        values = need(axis, (size,))
        if size < 2 or np.any(np.diff(values) <= 0):
            raise DesignError(f"{folder / 'table.npz'}: {axis} is not a rising grid")
    for device, entry in devices.items():
        widths, lengths = need(f"{device}.w", (len(entry["w"]),)), need(f"{device}.l", (len(entry["l"]),))
        if not (np.allclose(widths, entry["w"]) and np.allclose(lengths, entry["l"])):
            raise DesignError(f"{folder}: sizes of {device} in meta.json and table.npz differ")
        for quantity in QUANTITIES:
            need(f"{device}.{quantity}", (len(widths), len(lengths), sizes["vds"], sizes["vgs"]))
        for quantity in NOISE_QUANTITIES:
            need(f"{device}.{quantity}", (len(widths), len(lengths), sizes["noise_vds"], sizes["noise_vgs"]))
    for resistor, entry in resistors.items():
        widths, lengths = need(f"{resistor}.w", (len(entry["w"]),)), need(f"{resistor}.l", (len(entry["l"]),))
        if np.any(need(f"{resistor}.r", (len(widths), len(lengths))) <= 0):
            raise DesignError(f"{folder / 'table.npz'}: {resistor} has a resistance that is not positive")
    return Table(corner_name, meta, arrays, folder)


# TEST SLICE
def write_slice(table, out_dir, widths=(1.0, 5.0), lengths=(0.5, 1.0), vgs_step=0.05, vds_step=0.1):
    """A small copy of a table on a coarser grid, in the format that load reads. The noise grid is kept along V_DS."""
    keep_vgs = np.flatnonzero(np.isclose(table.vgs / vgs_step, np.round(table.vgs / vgs_step), atol=1e-6))
    keep_vds = np.flatnonzero(np.isclose(table.vds / vds_step, np.round(table.vds / vds_step), atol=1e-6))
    keep_noise_vgs = np.flatnonzero(np.isclose(table.noise_vgs / vgs_step, np.round(table.noise_vgs / vgs_step), atol=1e-6))
    arrays = {"vgs": table.vgs[keep_vgs], "vds": table.vds[keep_vds],
              "noise_vgs": table.noise_vgs[keep_noise_vgs], "noise_vds": table.noise_vds}
    for device in table.devices():
        rows = [table._index(device, w, l) for w in widths for l in lengths]
        i = sorted({row[0] for row in rows})
        j = sorted({row[1] for row in rows})
        arrays[f"{device}.w"] = table.arrays[f"{device}.w"][i]
        arrays[f"{device}.l"] = table.arrays[f"{device}.l"][j]
        for quantity in QUANTITIES:
            arrays[f"{device}.{quantity}"] = table.arrays[f"{device}.{quantity}"][np.ix_(i, j, keep_vds, keep_vgs)]
        for quantity in NOISE_QUANTITIES:
            arrays[f"{device}.{quantity}"] = table.arrays[f"{device}.{quantity}"][np.ix_(i, j, range(len(table.noise_vds)), keep_noise_vgs)]
    for resistor in table.meta["resistors"]:
        for part in ("w", "l", "r"):
            arrays[f"{resistor}.{part}"] = table.arrays[f"{resistor}.{part}"]

    meta = {key: table.meta[key] for key in ("format", "corner", "kit", "ngspice")}
    meta["generator"] = f"{GENERATOR}.write_slice"
    meta["source"] = str(table.folder)
    meta.update(layout(arrays))
    meta["points"] = points(arrays)
    meta["noise_points"] = points(arrays, "noise_")
    return write_folder(Path(out_dir) / table.corner, arrays, meta)


# SINGLE POINT
def simulate_point(corner, device, w, l, vgs, vds, folder):
    """I_D, gm, g_ds and C_gg of one device from its own .op run, with the source at ground (magnitudes for the pfet)."""
    if device not in DEVICES:
        raise DesignError(f"unknown device '{device}' (known: {', '.join(DEVICES)})")
    entry = DEVICES[device]
    sign = 1 if entry.polarity == "n" else -1
    model = f"@m.xdut.{entry.model}"
    deck = "\n".join([
        f"* {device} w={w:g} l={l:g} at |vgs|={vgs:g} |vds|={vds:g}",
        models.header(corner).rstrip(),
        f"vg g 0 {sign * vgs:g}",
        f"vd d 0 {sign * vds:g}",
        f"xdut d g 0 0 {entry.subcircuit} w={w:g} l={l:g}",
        ".control",
        "op",
        f"print i(vd) {model}[gm] {model}[gds] {model}[cgg]",
        ".endc",
        ".end",
    ]) + "\n"
    text = run(deck, folder, "point")
    found = {}
    for match in re.finditer(rf"(?m)^\s*(\S+)\s*=\s*({_NUMBER})\s*$", text):
        found[match[1].lower()] = float(match[2])
    names = {"id": "i(vd)", "gm": f"{model}[gm]", "gds": f"{model}[gds]", "cgg": f"{model}[cgg]"}
    missing = [name for name in names.values() if name.lower() not in found]
    if missing:
        raise DesignError(f"ngspice printed no {', '.join(missing)} in {folder}")
    values = {key: found[name.lower()] for key, name in names.items()}
    values["id"] = -sign * values["id"]  # current into the drain source
    return values


def simulate_noise(corner, device, w, l, vgs, vds, folder):
    """Channel thermal density, flicker density at FREQUENCIES[0] and flicker exponent of one whole device
    from its own .noise run, with the source at ground. Densities in A^2/Hz."""
    if device not in DEVICES:
        raise DesignError(f"unknown device '{device}' (known: {', '.join(DEVICES)})")
    entry = DEVICES[device]
    sign = 1 if entry.polarity == "n" else -1
    prefix = f"onoise.m.xdut.{entry.model}"
    low, high = FREQUENCIES
    deck = "\n".join([
        f"* noise of {device} w={w:g} l={l:g} at |vgs|={vgs:g} |vds|={vds:g}",
        models.header(corner).rstrip(),
        f"vg g 0 dc {sign * vgs:g} ac 1",
        f"vd d 0 {sign * vds:g}",
        "hsense out 0 vd 1",
        f"xdut d g 0 0 {entry.subcircuit} w={w:g} l={l:g}",
        ".control",
        f"noise v(out) vg lin 2 {low:g} {high:g} 1",
        "setplot noise1",
        f'let white = "{prefix}.id"',
        f'let flicker = "{prefix}.1overf"',
        "print white[0] flicker[0] flicker[1]",
        ".endc",
        ".end",
    ]) + "\n"
    text = run(deck, folder, "noise")
    found = {match[1].lower(): float(match[2]) for match in re.finditer(rf"(?m)^\s*(\S+)\s*=\s*({_NUMBER})\s*$", text)}
    missing = [name for name in ("white[0]", "flicker[0]", "flicker[1]") if name not in found]
    if missing:
        raise DesignError(f"ngspice printed no {', '.join(missing)} in {folder}")
    if found["flicker[0]"] <= 0 or found["flicker[1]"] <= 0:
        raise DesignError(f"{device} w={w:g} l={l:g}: the flicker noise is zero in {folder}")
    return {"sid_white": found["white[0]"] ** 2, "sid_flicker": found["flicker[0]"] ** 2,
            "flicker_ef": 2 * math.log(found["flicker[0]"] / found["flicker[1]"]) / math.log(high / low)}


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dumpling_bias.tables", description="Build the gm/ID tables of the corners.")
    parser.add_argument("--corner", action="append", metavar="NAME", help="a corner of the specification (default: all)")
    parser.add_argument("--root", default="build/tables")
    parser.add_argument("--spec", default=str(spec.SPEC_PATH))
    parser.add_argument("--jobs", type=int, help="corners at a time (default: JOBS or the core count)")
    parser.add_argument("--slice", metavar="DIR", help="write the test slice of the tt table under DIR instead of building")
    options = parser.parse_args(argv)

    try:
        if options.slice:
            print(write_slice(load(options.root, "tt"), options.slice))
            return 0
        specification = spec.load(options.spec)
        corners = [specification.corner(name) for name in options.corner] if options.corner else list(specification.corners)
        spec.ngspice()
        spec.pdk_root()
        started = time.time()
        results = build(corners, options.root, options.jobs)
    except DesignError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    for name, (folder, wall) in results.items():
        print(f"{name:10} {wall:6.1f} s  {folder}")
    print(f"{len(results)} corners in {time.time() - started:.1f} s wall, {jobs_from(options.jobs)} at a time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
