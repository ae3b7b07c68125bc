import argparse
import os
from pathlib import Path

from .spicedata import MeasurementError, joined_lines, main_guard, print_figures, spice_number

PAIRS = (("outp", "outn"), ("g3p", "g3n"))


def read_capacitors(path):
    """Capacitor elements of a SPICE netlist, as (node, node, farads), continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = joined_lines(path.read_text(errors="replace"))
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasurementError(f"{path}: no .subckt line")

    capacitors = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"{path}: garbled capacitor {line.strip()!r}")
        try:
            value = spice_number(fields[3])
        except MeasurementError:
            raise MeasurementError(f"{path}: garbled capacitor {line.strip()!r}") from None
        if value < 0:
            raise MeasurementError(f"{path}: negative capacitor {line.strip()!r}")
        capacitors.append((fields[1].lower(), fields[2].lower(), value))
    if not capacitors:
        raise MeasurementError(f"{path}: no capacitors")
    return capacitors


def net_total(capacitors, net):
    """Every capacitor on the net, to any other net, in fF."""
    total = sum(value for first, second, value in capacitors if net in (first, second) and first != second)
    if total <= 0:
        raise MeasurementError(f"no extracted capacitance on {net}")
    return total * 1e15


def pair_figures(capacitors, pairs=PAIRS):
    figures = {}
    for first, second in pairs:
        one, other = net_total(capacitors, first), net_total(capacitors, second)
        figures[f"c_{first}_ff"] = one
        figures[f"c_{second}_ff"] = other
        figures[f"{first[:-1]}_pair_diff_pct"] = 100 * abs(one - other) / (0.5 * (one + other))
    return figures


def main():
    parser = argparse.ArgumentParser(description="extracted capacitance of the differential pairs")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args()
    if not args.netlist:
        raise MeasurementError("no netlist: give --netlist or set SIGNOFF_NETLIST")
    print_figures(pair_figures(read_capacitors(args.netlist)))


if __name__ == "__main__":
    main_guard(main)
