import sys
from pathlib import Path

import jinja2

from .. import design_file
from ..errors import DesignError

TEMPLATES = Path(__file__).parent
MOS_TYPES = ("nfet_01v8", "pfet_01v8")
RES_TYPES = ("res_high_po_0p69", "res_high_po_1p41")
CAP_TYPES = ("cap_mim_m3_1",)


def device_lines(device, merged=False):
    name, kind, nets = device["name"], device["type"], device["nets"]
    if kind in MOS_TYPES and merged:
        # one BSIM4 instance of nf fingers simulates like nf parallel instances and is several times faster
        return [f"X{name} {nets['d']} {nets['g']} {nets['s']} {nets['b']} sky130_fd_pr__{kind} "
                f"w={device['w'] * device['nf']:g} l={device['l']:g} nf={device['nf']}"]
    if kind in MOS_TYPES:
        return [f"X{name}_{k} {nets['d']} {nets['g']} {nets['s']} {nets['b']} sky130_fd_pr__{kind} w={device['w']:g} l={device['l']:g}"
                for k in range(device["nf"])]
    if kind in RES_TYPES:
        segments = device["nf"]
        nodes = [nets["p"]] + [f"{name}_n{k}" for k in range(1, segments)] + [nets["n"]]
        return [f"X{name}_{k} {nodes[k]} {nodes[k + 1]} {nets.get('b', 'vss')} sky130_fd_pr__{kind} l={device['l']:g}"
                for k in range(segments)]
    if kind in CAP_TYPES:
        return [f"X{name}_{k} {nets['c0']} {nets['c1']} sky130_fd_pr__{kind} w={device['w']:g} l={device['l']:g}"
                for k in range(device["nf"])]
    raise DesignError(f"device {name}: unknown type '{kind}'")


def read_design(path):
    design = design_file.read(path)
    try:
        if "name" not in design["cell"] or "ports" not in design["cell"]:
            raise KeyError("cell has no name or ports")
        for device in design["device"]:
            for key in ("name", "type", "w", "l", "nf", "nets"):
                if key not in device:
                    raise KeyError(f"device {device.get('name', '?')} has no {key}")
        for instance in design.get("instance", []):
            for key in ("name", "cell", "nets"):
                if key not in instance:
                    raise KeyError(f"instance {instance.get('name', '?')} has no {key}")
    except (KeyError, TypeError, AttributeError) as error:
        raise DesignError(f"garbled design file {path} ({error})") from None
    return design


def write(design_path, out_path):
    design = read_design(design_path)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    template = environment.get_template(f"{design['cell']['name']}.spice.j2")
    merged = bool(design["cell"].get("merged_fingers", False))
    devices = [dict(device, lines=device_lines(device, merged)) for device in design["device"]]
    instances = [dict(instance, line=f"X{instance['name']} {' '.join(instance['nets'])} {instance['cell']}")
                 for instance in design.get("instance", [])]
    text = template.render(cell=design["cell"], devices=devices, instances=instances,
                           source=Path(design_path).as_posix())

    out_path = Path(out_path)
    temporary = out_path.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(out_path)
    return out_path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m dumpling_bias.netlist DESIGN.toml OUT.spice", file=sys.stderr)
        return 2
    try:
        write(argv[0], argv[1])
    except DesignError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0
