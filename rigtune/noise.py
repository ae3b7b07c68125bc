import argparse
import re

import numpy as np

from .bands import at, in_band
from .spicedata import (MeasurementError, column, joined_lines, main_guard, print_figures, read_raw, read_sweep, run_dir,
                        sweep_parser)

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 100.0
BAND = (100e6, 860e6)
FINGER = re.compile(r"_\d+$")
# the drawn cells, whose extracted devices are renumbered and split into fingers and units
DRAWN = ("lna_match", "lna_cancel", "replica_cm")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def noise_factor(inoise):
    return 1.0 + inoise**2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS)


def netlist_devices(text, cells=DRAWN):
    """A name for each device of the drawn cells from its model and nets, so that the fingers and units of
    one device share it whatever the extraction numbered them: {(instance of the cell, device): name}."""
    lines = joined_lines(text)
    cell, devices, owners, names = None, {}, {}, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
            continue
        if head == ".ends":
            cell = None
            continue
        if not head.startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            continue
        model, nets = plain[-1].lower(), [net.lower() for net in plain[:-1]]
        if model in cells:
            owners[head] = model
        elif cell in cells and model in MOS and len(nets) == 4:
            drain, gate, source = nets[0], nets[1], nets[2]
            devices[(cell, head)] = f"{model[-4:]}_{gate}_{'_'.join(sorted((drain, source)))}"
        elif cell in cells and len(nets) >= 2:
            devices[(cell, head)] = f"{model}_{'_'.join(sorted(nets[:2]))}"
    for instance, cell in owners.items():
        for (owner, device), name in devices.items():
            if owner == cell:
                names[(instance, device)] = name
    return names


def by_nets(label, names):
    """The device's name from its nets where the label is a device of a drawn cell, else the label."""
    parts = label.split(".")
    if len(parts) == 2 and (parts[0], parts[1]) in names:
        return f"{parts[0]}.{names[(parts[0], parts[1])]}"
    return label


def device_noise(pairs, point=0, devices=None):
    """Output noise power of each device at one point, from an ngspice summary, with the fingers
    of a device summed into it.

    A device's own total is the vector whose name prefixes its sources
    (onoise_n.xdut.xmatch.xm1p.nsg13_lv_nmos and ..._flicker); summing the
    sources as well would count the device twice.
    """
    names = [name for name, _ in pairs if name.startswith("onoise_") and name != "onoise_spectrum"]
    parts = {name for name in names if any(name != other and name.startswith(other + "_") for other in names)}
    labels = set()
    powers = {}
    for name, values in pairs:
        if name not in names or name in parts:
            continue
        label = name[len("onoise_"):]
        kind = label[:2]
        label = re.sub(r"^[a-z]\.", "", label)
        label = re.sub(r"^xdut\.", "", label)
        # a kit device is an osdi instance named inside its own subcircuit; a primitive
        # (the extraction's rfloat resistors) is named by itself
        if kind == "n.":
            label = re.sub(r"\.[^.]*$", "", label)
        if label in labels:
            raise MeasurementError(f"device {label} appears twice")
        labels.add(label)
        # sum the fingers of an extracted device (xm3p_0, xm3p_1, ...) into it, because each finger
        # alone would rank below R_F; a renumbered one is named by its nets
        device = FINGER.sub("", by_nets(label, devices or {}))
        powers[device] = powers.get(device, 0.0) + float(np.real(values[point])) ** 2
    if not powers or sum(powers.values()) <= 0:
        raise MeasurementError("no noise contributions")
    return powers


def shares(powers, groups=(), count=6):
    total = sum(powers.values())
    ranked = sorted(powers.items(), key=lambda item: -item[1])[:count]
    figures = {"share_" + re.sub(r"\W+", "_", name).strip("_"): power / total for name, power in ranked}
    for group, pattern in groups:
        members = [power for name, power in powers.items() if re.search(pattern, name)]
        if not members:
            raise MeasurementError(f"group {group}: no device matches {pattern!r}")
        figures["share_" + group] = sum(members) / total
    return figures


def group_option(text):
    name, separator, pattern = text.partition("=")
    if not separator or not name or not pattern:
        raise argparse.ArgumentTypeError(f"{text!r}: want NAME=REGEX")
    return name, pattern


def main():
    parser = sweep_parser("noise figure from .noise, referred to 290 K", "noise.txt")
    parser.add_argument("--contrib", help="ASCII raw summary of every device's noise at one frequency")
    parser.add_argument("--group", action="append", default=[], type=group_option, metavar="NAME=REGEX",
                        help="also print the summed share of the devices matching REGEX")
    args = parser.parse_args()

    path, vectors, frequency = read_sweep(args)
    inoise = np.real(column(vectors, "inoise_spectrum", path))
    nf_db = 10 * np.log10(noise_factor(inoise))
    figures = {
        "nf_max_db": float(in_band(frequency, nf_db, *BAND).max()),
        "nf_db_100mhz": at(frequency, nf_db, 100e6),
    }
    if args.contrib:
        netlist = "".join(path.read_text() for path in (run_dir() / "run.sp", run_dir() / "cells.spice")
                          if path.is_file())
        devices = netlist_devices(netlist)
        figures.update(shares(device_noise(read_raw(run_dir() / args.contrib), devices=devices), args.group))
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
