"""Merge the parallel fingers of a Magic extraction into one MOS device each.

Fingers that share model, length, finger width, gate, bulk and the pair of diffusion nets
become one device with w summed and ng set to their count. Each finger's junction area and
perimeter go to the side on the same net, because the kit's model takes given areas as
totals. Every other line passes through unchanged.
"""

import argparse
import sys
from collections import OrderedDict
from pathlib import Path

from .spicedata import MeasurementError, joined_lines, main_guard, spice_number

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("ad", "as", "pd", "ps")


def parse_mos(line, number):
    fields = line.split()
    if len(fields) < 6 or fields[5].lower() not in MOS_MODELS:
        raise MeasurementError(f"line {number}: a MOS device needs four nets and then its model: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise MeasurementError(f"line {number}: {field!r} is not name=value")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MeasurementError(f"line {number}: {name} has no {key}")
    if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise MeasurementError(f"line {number}: {name} already has ng or m; only single fingers are merged")
    return name, drain, gate, source, bulk, model.lower(), params


def merge(text):
    """The netlist text with parallel fingers merged, and (fingers, devices) counted."""
    groups = OrderedDict()
    out = []
    fingers = 0
    for number, line in enumerate(joined_lines(text), start=1):
        fields = line.split()
        is_mos = fields and fields[0][0] in "xXmM" and any(field.lower() in MOS_MODELS for field in fields)
        if not is_mos:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = parse_mos(line, number)
        fingers += 1
        first, second = sorted((drain, source))
        key = (model, first, second, gate, bulk, spice_number(params["l"]), spice_number(params["w"]))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "params": params, "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        # area and perimeter of the diffusion on the net that the merged device calls its drain
        flipped = drain != first
        for side in SUMMED:
            if side in params:
                terminal = side[1]
                if flipped:
                    terminal = {"d": "s", "s": "d"}[terminal]
                group["sums"][side[0] + terminal] += spice_number(params[side])

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, first, second, gate, bulk, length, width = item
        group = groups[item]
        count = group["count"]
        params = OrderedDict(group["params"])
        params["w"] = f"{width * count:.6g}"
        params["ng"] = str(count)
        for side in SUMMED:
            if side in params:
                params[side] = f"{group['sums'][side]:.6g}"
        values = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"{group['name']} {first} {gate} {second} {bulk} {model} {values}")
    return "\n".join(lines) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    source = Path(args.netlist)
    if not source.is_file():
        raise MeasurementError(f"{source}: no such file")
    text, fingers, devices = merge(source.read_text())
    if fingers == 0:
        raise MeasurementError(f"{source}: no MOS device")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(f"* merged from {source} by rigtune.fingers: {fingers} fingers into {devices} devices\n" + text)
    print(f"{source}: {fingers} fingers into {devices} devices", file=sys.stderr)


if __name__ == "__main__":
    main_guard(main)
